v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -240 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p5 lab=vss}
T {Iref (100 uA) is sourced into iref by the bench} -400 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vss}
T {unit device, 100 uA} -230 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {10 unit fingers, 1 mA} -30 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=0.5u w=86u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
T {wide PMOS keeps Vsd of M4 above Vdsat at VDD = 1.14 V} 200 -330 0 0 0.25 0.25 {}
T {M4 is 7% wider than M3 so that a unit tail at Vds = 0.4 V, not at the diode 0.52 V, carries 100 uA at tt} 200 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
T {10 unit fingers at 1 mA hold vbn at the unit density with about 130 ohm source impedance} 370 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
T {MOS decoupling on vbn, about 4 pF of gate} 570 100 0 0 0.25 0.25 {}
T {vcc is not used inside} -400 200 0 0 0.25 0.25 {}

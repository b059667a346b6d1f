v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -200 -400 0 0 {name=p2 lab=outp}
C {opin.sym} -200 -360 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 230 0 0 {name=l2 lab=inb}
C {lab_pin.sym} -420 200 0 0 {name=l3 lab=in}
C {lab_pin.sym} -380 200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 340 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 310 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -380 370 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -420 340 0 0 {name=l7 lab=in}
C {lab_pin.sym} -380 340 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=M6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -180 230 0 0 {name=l10 lab=gp}
C {lab_pin.sym} -220 200 0 0 {name=l11 lab=inb}
C {lab_pin.sym} -180 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 340 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 310 0 0 {name=l13 lab=gp}
C {lab_pin.sym} -180 370 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -220 340 0 0 {name=l15 lab=inb}
C {lab_pin.sym} -180 340 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=gn}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 20 370 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 340 0 0 {name=l23 lab=in}
C {lab_pin.sym} 20 340 0 0 {name=l24 lab=vss}
T {M6 and M8 pull up fast and M9 pulls down slowly, so both pair gates are high} -400 420 0 0 0.25 0.25 {}
T {at the crossing although gn is one stage ahead of gp. A low crossing starves} -400 460 0 0 0.25 0.25 {}
T {the tail and lifts both outputs.} -400 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=ce1}
C {lab_pin.sym} 320 330 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=ce2}
C {lab_pin.sym} 520 330 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
T {M3 M4 wide so the tail node stays near 0.5 V, where the mirror matches its reference} 300 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M5 l=0.5u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 420 530 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 420 500 0 0 {name=l36 lab=vss}
T {8 x 100 uA, divider and bleeds take 90 uA more} 400 580 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 70 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 320 130 0 0 {name=l39 lab=ce1}
C {lab_pin.sym} 320 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 70 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 480 100 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 520 130 0 0 {name=l43 lab=ce2}
C {lab_pin.sym} 520 100 0 0 {name=l44 lab=vss}
T {Q1 Q2 hold the lv drains near 1 V and take the 1.3 V step to VCC} 300 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R1 w=2e-6 l=2.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 700 -70 0 0 {name=l46 lab=outn}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R2 w=2e-6 l=2.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 800 -70 0 0 {name=l48 lab=outp}
T {387 ohm x 0.78 mA = 0.3 V swing} 700 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=R5 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l49 lab=ce1}
C {lab_pin.sym} 300 530 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=R6 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 0 0 {name=l51 lab=ce2}
C {lab_pin.sym} 500 730 0 0 {name=l52 lab=vss}
T {About 25 uA keeps the off cascode conducting. Without it the} 550 700 0 0 0.25 0.25 {}
T {emitter floats to vcas - 0.2 V and the lv drain passes 1.32 V.} 550 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 -100 0 0 {name=R3 w=0.5e-6 l=5.17e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1000 -70 0 0 {name=l54 lab=vcas}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=R4 w=0.5e-6 l=14.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l55 lab=vcas}
C {lab_pin.sym} 1000 130 0 0 {name=l56 lab=vss}
T {vcas = 0.74 VCC, 42 uA. The ratio keeps the off cascode under 1.6 V at fast} 1050 -100 0 0 0.25 0.25 {}
T {and its emitter, an lv drain, under 1.32 V at slow.} 1050 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C5 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l57 lab=ce1}
C {lab_pin.sym} 700 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C6 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l59 lab=ce2}
C {lab_pin.sym} 800 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C7 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l61 lab=vcas}
C {lab_pin.sym} 1000 330 0 0 {name=l62 lab=vss}
T {C5 C6 absorb the gate kick through Cgd of M3 M4 while a cascode is off,} 700 380 0 0 0.25 0.25 {}
T {which otherwise lifts its emitter past 1.32 V. C7 holds vcas against the same kick.} 700 420 0 0 0.25 0.25 {}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1400 -30 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1400 30 0 0 {name=l64 lab=vss}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 1500 -30 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1500 30 0 0 {name=l66 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 1600 -30 0 0 {name=l67 lab=gp}
C {lab_pin.sym} 1600 30 0 0 {name=l68 lab=vss}
C {capa.sym} 1700 0 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1700 -30 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 1700 30 0 0 {name=l70 lab=vss}
T {C1 to C4 are estimated wire loads, 20 fF to the tree input} 1400 -100 0 0 0.25 0.25 {}

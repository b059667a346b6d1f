v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ckn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=qp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=qn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=qfp}
C {opin.sym} -400 -120 0 0 {name=p8 lab=qfn}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vbn}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -270 0 0 {name=l4 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=edata}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=edata}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=ehold}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=ehold}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 120 70 0 0 {name=l21 lab=edata}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 120 130 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 120 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 520 70 0 0 {name=l25 lab=ehold}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=qp}
C {lab_pin.sym} 820 -270 0 0 {name=l35 lab=qfp}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1020 -330 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 980 -300 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 1020 -270 0 0 {name=l39 lab=qfn}
C {lab_pin.sym} 1020 -300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rhigh.sym} 820 -170 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -200 0 0 {name=l41 lab=qfp}
C {lab_pin.sym} 820 -140 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 1020 -170 0 0 {name=R4 w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -200 0 0 {name=l43 lab=qfn}
C {lab_pin.sym} 1020 -140 0 0 {name=l44 lab=vss}
C {capa.sym} 1200 -300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1200 -330 0 0 {name=l45 lab=qp}
C {lab_pin.sym} 1200 -270 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 -300 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1300 -330 0 0 {name=l47 lab=qn}
C {lab_pin.sym} 1300 -270 0 0 {name=l48 lab=vss}
C {capa.sym} 1200 -100 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1200 -130 0 0 {name=l49 lab=qfp}
C {lab_pin.sym} 1200 -70 0 0 {name=l50 lab=vss}
C {capa.sym} 1300 -100 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1300 -130 0 0 {name=l51 lab=qfn}
C {lab_pin.sym} 1300 -70 0 0 {name=l52 lab=vss}
C {capa.sym} 1200 100 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1200 70 0 0 {name=l53 lab=edata}
C {lab_pin.sym} 1200 130 0 0 {name=l54 lab=vss}
C {capa.sym} 1300 100 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 1300 70 0 0 {name=l55 lab=ehold}
C {lab_pin.sym} 1300 130 0 0 {name=l56 lab=vss}
C {capa.sym} 1400 100 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 1400 70 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 1400 130 0 0 {name=l58 lab=vss}
T {cml_latch: transparent while ckp is high, Q3/Q4 hold} -400 270 0 0 0.25 0.25 {}
T {Sizes are per unit of m, and m=1 carries 1 mA of tail.} -400 300 0 0 0.25 0.25 {}
T {R1, R2: rppd 2u x 1.5u, 230 ohm, 0.25 V swing at tt.} -400 330 0 0 0.25 0.25 {}
T {Swing kept at 0.25 V, not 0.3 V, because clock-edge glitches add about 60 mV to the on device's Vbc.} -400 360 0 0 0.25 0.25 {}
T {Q1 to Q6: Nx=1 at 1 mA, close to peak fT.} -400 390 0 0 0.25 0.25 {}
T {M1: ten unit tail devices as ng=10, so that m on the instance scales it.} -400 420 0 0 0.25 0.25 {}
T {R3, R4: rhigh 0.5u x 10u, 34 kohm, 50 uA followers for light clock-level loads only.} -400 450 0 0 0.25 0.25 {}
T {Every device carries an explicit m=1, because ngspice does not scale a nested kit subcircuit by the instance m otherwise.} -400 480 0 0 0.25 0.25 {}
T {C1 to C7 are estimated wire loads.} -400 510 0 0 0.25 0.25 {}

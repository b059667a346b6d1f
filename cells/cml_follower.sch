v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitter-follower pair} -400 -700 0 0 0.6 0.6 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -440 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -380 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -320 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -260 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {Every device keeps m=1 and multiples are drawn with w, ng or Nx. An instance m replaces a device m in ngspice, and the HBTs print m=1 so that it scales them too.} -400 -620 0 0 0.25 0.25 {}
T {takes a collector-level pair to the clock level of the next pairs' lower devices} -400 -580 0 0 0.25 0.25 {}
T {followers 0.5 mA, rppd pulldowns, the same as the divider's own} 0 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -400 2 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 180 -400 2 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 -370 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1 w=0.5e-6 l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=R2 w=0.5e-6 l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=vss}
T {estimated wire loads} 400 -300 0 0 0.25 0.25 {}
C {capa.sym} 400 -200 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=vss}
C {capa.sym} 520 -200 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 520 -230 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 520 -170 0 0 {name=l16 lab=vss}

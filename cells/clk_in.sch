v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock input and ck10 buffers} -400 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=ckinp}
C {ipin.sym} -600 -740 0 0 {name=p2 lab=ckinn}
C {opin.sym} -600 -680 0 0 {name=p3 lab=ck_ffp}
C {opin.sym} -600 -620 0 0 {name=p4 lab=ck_ffn}
C {opin.sym} -600 -560 0 0 {name=p5 lab=ck_divp}
C {opin.sym} -600 -500 0 0 {name=p6 lab=ck_divn}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=vcc}
C {iopin.sym} -600 -380 0 0 {name=p8 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p9 lab=vbn}
T {Every device keeps m=1 and multiples are drawn with w, ng or Nx.} -400 -920 0 0 0.25 0.25 {}
T {terminations, vt at 0.74 vcc} -300 -420 0 0 0.3 0.3 {}
T {vt this high keeps the input pair under 1.6 V Vce} -300 -30 0 0 0.25 0.25 {}
T {limiting stage, 2 mA} 100 -800 0 0 0.3 0.3 {}
T {buffer, 2 mA, 0.25 V swing} 600 -800 0 0 0.3 0.3 {}
T {Q5 is always on and holds the buffer tail below 1.32 V} 600 -230 0 0 0.25 0.25 {}
T {vbf replica of the follower level} 1000 -580 0 0 0.25 0.25 {}
T {ck_ff followers 4 mA for ten latch clock pairs at m=4} 1300 -620 0 0 0.25 0.25 {}
T {ck_div followers 0.6 mA} 1800 -580 0 0 0.25 0.25 {}
T {estimated wire loads} 300 30 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} -300 -300 0 0 {name=R1 w=2e-6 l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 0 {name=l1 lab=ckinp}
C {lab_pin.sym} -300 -270 0 0 {name=l2 lab=vt}
C {sg13g2_pr/rsil.sym} -150 -300 0 0 {name=R2 w=2e-6 l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -330 0 0 {name=l3 lab=ckinn}
C {lab_pin.sym} -150 -270 0 0 {name=l4 lab=vt}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R3 w=0.5e-6 l=9.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -300 -70 0 0 {name=l6 lab=vt}
C {sg13g2_pr/rppd.sym} -150 -100 0 0 {name=R4 w=0.5e-6 l=28.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -130 0 0 {name=l7 lab=vt}
C {lab_pin.sym} -150 -70 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -700 0 0 {name=R5 w=4e-6 l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 100 -670 0 0 {name=l10 lab=ap}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=R6 w=4e-6 l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -730 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 300 -670 0 0 {name=l12 lab=an}
C {sg13g2_pr/npn13G2.sym} 100 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 120 -430 0 0 {name=l13 lab=an}
C {lab_pin.sym} 80 -400 2 0 {name=l14 lab=ckinp}
C {lab_pin.sym} 120 -370 0 0 {name=l15 lab=ta}
C {lab_pin.sym} 120 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 320 -430 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 280 -400 2 0 {name=l18 lab=ckinn}
C {lab_pin.sym} 320 -370 0 0 {name=l19 lab=ta}
C {lab_pin.sym} 320 -400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l21 lab=ta}
C {lab_pin.sym} 180 -200 2 0 {name=l22 lab=vbn}
C {lab_pin.sym} 220 -170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=R7 w=4e-6 l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -730 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 600 -670 0 0 {name=l26 lab=bp}
C {sg13g2_pr/rppd.sym} 800 -700 0 0 {name=R8 w=4e-6 l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -730 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 800 -670 0 0 {name=l28 lab=bn}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 620 -530 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 580 -500 2 0 {name=l30 lab=an}
C {lab_pin.sym} 620 -470 0 0 {name=l31 lab=eb}
C {lab_pin.sym} 620 -500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 820 -530 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 780 -500 2 0 {name=l34 lab=ap}
C {lab_pin.sym} 820 -470 0 0 {name=l35 lab=eb}
C {lab_pin.sym} 820 -500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 720 -330 0 0 {name=l37 lab=eb}
C {lab_pin.sym} 680 -300 2 0 {name=l38 lab=vbf}
C {lab_pin.sym} 720 -270 0 0 {name=l39 lab=tb}
C {lab_pin.sym} 720 -300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M2 l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l41 lab=tb}
C {lab_pin.sym} 680 -150 2 0 {name=l42 lab=vbn}
C {lab_pin.sym} 720 -120 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 -150 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1020 -530 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 980 -500 2 0 {name=l46 lab=vcc}
C {lab_pin.sym} 1020 -470 0 0 {name=l47 lab=vbf}
C {lab_pin.sym} 1020 -500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1020 -300 0 0 {name=R9 w=0.5e-6 l=15.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -330 0 0 {name=l49 lab=vbf}
C {lab_pin.sym} 1020 -270 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1320 -530 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1280 -500 2 0 {name=l52 lab=bp}
C {lab_pin.sym} 1320 -470 0 0 {name=l53 lab=ck_ffp}
C {lab_pin.sym} 1320 -500 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -500 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=4 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1520 -530 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1480 -500 2 0 {name=l56 lab=bn}
C {lab_pin.sym} 1520 -470 0 0 {name=l57 lab=ck_ffn}
C {lab_pin.sym} 1520 -500 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 -300 0 0 {name=R10 w=4e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -330 0 0 {name=l59 lab=ck_ffp}
C {lab_pin.sym} 1320 -270 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1520 -300 0 0 {name=R11 w=4e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -330 0 0 {name=l61 lab=ck_ffn}
C {lab_pin.sym} 1520 -270 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1820 -530 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 1780 -500 2 0 {name=l64 lab=bp}
C {lab_pin.sym} 1820 -470 0 0 {name=l65 lab=ck_divp}
C {lab_pin.sym} 1820 -500 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 2020 -530 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 1980 -500 2 0 {name=l68 lab=bn}
C {lab_pin.sym} 2020 -470 0 0 {name=l69 lab=ck_divn}
C {lab_pin.sym} 2020 -500 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 -300 0 0 {name=R12 w=0.5e-6 l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -330 0 0 {name=l71 lab=ck_divp}
C {lab_pin.sym} 1820 -270 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -300 0 0 {name=R13 w=0.5e-6 l=4.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -330 0 0 {name=l73 lab=ck_divn}
C {lab_pin.sym} 2020 -270 0 0 {name=l74 lab=vss}
C {capa.sym} 300 100 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 300 70 0 0 {name=l75 lab=ap}
C {lab_pin.sym} 300 130 0 0 {name=l76 lab=vss}
C {capa.sym} 420 100 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 420 70 0 0 {name=l77 lab=an}
C {lab_pin.sym} 420 130 0 0 {name=l78 lab=vss}
C {capa.sym} 540 100 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 540 70 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 540 130 0 0 {name=l80 lab=vss}
C {capa.sym} 660 100 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 660 70 0 0 {name=l81 lab=bn}
C {lab_pin.sym} 660 130 0 0 {name=l82 lab=vss}
C {capa.sym} 780 100 0 0 {name=C5 m=1 value=20f}
C {lab_pin.sym} 780 70 0 0 {name=l83 lab=ck_ffp}
C {lab_pin.sym} 780 130 0 0 {name=l84 lab=vss}
C {capa.sym} 900 100 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} 900 70 0 0 {name=l85 lab=ck_ffn}
C {lab_pin.sym} 900 130 0 0 {name=l86 lab=vss}
C {capa.sym} 1020 100 0 0 {name=C7 m=1 value=20f}
C {lab_pin.sym} 1020 70 0 0 {name=l87 lab=ck_divp}
C {lab_pin.sym} 1020 130 0 0 {name=l88 lab=vss}
C {capa.sym} 1140 100 0 0 {name=C8 m=1 value=20f}
C {lab_pin.sym} 1140 70 0 0 {name=l89 lab=ck_divn}
C {lab_pin.sym} 1140 130 0 0 {name=l90 lab=vss}

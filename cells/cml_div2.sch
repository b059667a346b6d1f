v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2, resettable} -400 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=ckp}
C {ipin.sym} -600 -740 0 0 {name=p2 lab=ckn}
C {ipin.sym} -600 -680 0 0 {name=p3 lab=rst}
C {opin.sym} -600 -620 0 0 {name=p4 lab=qp}
C {opin.sym} -600 -560 0 0 {name=p5 lab=qn}
C {opin.sym} -600 -500 0 0 {name=p6 lab=qfp}
C {opin.sym} -600 -440 0 0 {name=p7 lab=qfn}
C {opin.sym} -800 -800 0 0 {name=p12 lab=mp}
C {opin.sym} -800 -740 0 0 {name=p13 lab=mn}
C {iopin.sym} -600 -380 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p10 lab=vss}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=vbn}
T {Every device keeps m=1 and multiples are drawn with w, ng or Nx. An instance m replaces a device m in ngspice, and the HBTs print m=1 so that it scales them too.} -400 -920 0 0 0.25 0.25 {}
T {master, transparent while ckn is high, its outputs mp and mn a quarter output period ahead of qp and qn} 0 -800 0 0 0.3 0.3 {}
T {slave, transparent while ckp is high} 1200 -800 0 0 0.3 0.3 {}
T {loads 540 ohm, 0.25 V at 0.45 mA, so Vbc stays under 0.3 V at wcs} 0 -760 0 0 0.25 0.25 {}
T {followers 0.5 mA, rppd pulldowns} 2400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -700 0 0 {name=R1 w=1e-6 l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 100 -670 0 0 {name=l2 lab=mp}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=R2 w=1e-6 l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -730 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 300 -670 0 0 {name=l4 lab=mn}
C {sg13g2_pr/npn13G2.sym} 0 -500 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 20 -530 0 0 {name=l5 lab=mn}
C {lab_pin.sym} -20 -500 2 0 {name=l6 lab=qn}
C {lab_pin.sym} 20 -470 0 0 {name=l7 lab=master_track}
C {lab_pin.sym} 20 -500 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 220 -530 0 0 {name=l9 lab=mp}
C {lab_pin.sym} 180 -500 2 0 {name=l10 lab=qp}
C {lab_pin.sym} 220 -470 0 0 {name=l11 lab=master_track}
C {lab_pin.sym} 220 -500 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 420 -530 0 0 {name=l13 lab=mn}
C {lab_pin.sym} 380 -500 2 0 {name=l14 lab=mp}
C {lab_pin.sym} 420 -470 0 0 {name=l15 lab=master_hold}
C {lab_pin.sym} 420 -500 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 620 -530 0 0 {name=l17 lab=mp}
C {lab_pin.sym} 580 -500 2 0 {name=l18 lab=mn}
C {lab_pin.sym} 620 -470 0 0 {name=l19 lab=master_hold}
C {lab_pin.sym} 620 -500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 120 -330 0 0 {name=l21 lab=master_track}
C {lab_pin.sym} 80 -300 2 0 {name=l22 lab=ckn}
C {lab_pin.sym} 120 -270 0 0 {name=l23 lab=master_tail}
C {lab_pin.sym} 120 -300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 520 -330 0 0 {name=l25 lab=master_hold}
C {lab_pin.sym} 480 -300 2 0 {name=l26 lab=ckp}
C {lab_pin.sym} 520 -270 0 0 {name=l27 lab=master_tail}
C {lab_pin.sym} 520 -300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -500 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 820 -530 0 0 {name=l29 lab=mn}
C {lab_pin.sym} 780 -500 2 0 {name=l30 lab=vcc}
C {lab_pin.sym} 820 -470 0 0 {name=l31 lab=master_reset}
C {lab_pin.sym} 820 -500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 820 -330 0 0 {name=l33 lab=master_reset}
C {lab_pin.sym} 780 -300 2 0 {name=l34 lab=rsb}
C {lab_pin.sym} 820 -270 0 0 {name=l35 lab=master_tail}
C {lab_pin.sym} 820 -300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l37 lab=master_tail}
C {lab_pin.sym} 280 -100 2 0 {name=l38 lab=vbn}
C {lab_pin.sym} 320 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -700 0 0 {name=R3 w=1e-6 l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -730 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1300 -670 0 0 {name=l42 lab=qp}
C {sg13g2_pr/rppd.sym} 1500 -700 0 0 {name=R4 w=1e-6 l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -730 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 1500 -670 0 0 {name=l44 lab=qn}
C {sg13g2_pr/npn13G2.sym} 1200 -500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1220 -530 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 1180 -500 2 0 {name=l46 lab=mp}
C {lab_pin.sym} 1220 -470 0 0 {name=l47 lab=slave_track}
C {lab_pin.sym} 1220 -500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1420 -530 0 0 {name=l49 lab=qp}
C {lab_pin.sym} 1380 -500 2 0 {name=l50 lab=mn}
C {lab_pin.sym} 1420 -470 0 0 {name=l51 lab=slave_track}
C {lab_pin.sym} 1420 -500 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -500 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1620 -530 0 0 {name=l53 lab=qn}
C {lab_pin.sym} 1580 -500 2 0 {name=l54 lab=qp}
C {lab_pin.sym} 1620 -470 0 0 {name=l55 lab=slave_hold}
C {lab_pin.sym} 1620 -500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -500 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1820 -530 0 0 {name=l57 lab=qp}
C {lab_pin.sym} 1780 -500 2 0 {name=l58 lab=qn}
C {lab_pin.sym} 1820 -470 0 0 {name=l59 lab=slave_hold}
C {lab_pin.sym} 1820 -500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1320 -330 0 0 {name=l61 lab=slave_track}
C {lab_pin.sym} 1280 -300 2 0 {name=l62 lab=ckp}
C {lab_pin.sym} 1320 -270 0 0 {name=l63 lab=slave_tail}
C {lab_pin.sym} 1320 -300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 1720 -330 0 0 {name=l65 lab=slave_hold}
C {lab_pin.sym} 1680 -300 2 0 {name=l66 lab=ckn}
C {lab_pin.sym} 1720 -270 0 0 {name=l67 lab=slave_tail}
C {lab_pin.sym} 1720 -300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -500 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 2020 -530 0 0 {name=l69 lab=qp}
C {lab_pin.sym} 1980 -500 2 0 {name=l70 lab=vcc}
C {lab_pin.sym} 2020 -470 0 0 {name=l71 lab=slave_reset}
C {lab_pin.sym} 2020 -500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -300 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 2020 -330 0 0 {name=l73 lab=slave_reset}
C {lab_pin.sym} 1980 -300 2 0 {name=l74 lab=rsb}
C {lab_pin.sym} 2020 -270 0 0 {name=l75 lab=slave_tail}
C {lab_pin.sym} 2020 -300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l77 lab=slave_tail}
C {lab_pin.sym} 1480 -100 2 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1520 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 -100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 -500 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 2420 -530 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 2380 -500 2 0 {name=l82 lab=qp}
C {lab_pin.sym} 2420 -470 0 0 {name=l83 lab=qfp}
C {lab_pin.sym} 2420 -500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 2620 -530 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 2580 -500 2 0 {name=l86 lab=qn}
C {lab_pin.sym} 2620 -470 0 0 {name=l87 lab=qfn}
C {lab_pin.sym} 2620 -500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 2420 -300 0 0 {name=R5 w=0.5e-6 l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -330 0 0 {name=l89 lab=qfp}
C {lab_pin.sym} 2420 -270 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 2620 -300 0 0 {name=R6 w=0.5e-6 l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -330 0 0 {name=l91 lab=qfn}
C {lab_pin.sym} 2620 -270 0 0 {name=l92 lab=vss}
T {reset stack} 800 -620 0 0 0.3 0.3 {}
T {Q8 and Q16 take the tail from the clock pair while rsb sits above the clock high level. Q7 and Q15 keep their Vce under 1.6 V.} 800 -200 0 0 0.25 0.25 {}
T {rsb at 0.72 vcc in reset, about 1 V lower when M5 sinks 100 uA} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 200 2 0 {name=l94 lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l95 lab=rstb}
C {lab_pin.sym} 20 200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l97 lab=rstb}
C {lab_pin.sym} -20 320 2 0 {name=l98 lab=rst}
C {lab_pin.sym} 20 350 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 150 0 0 {name=R7 w=0.5e-6 l=4.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 400 180 0 0 {name=l102 lab=rsb}
C {sg13g2_pr/rhigh.sym} 400 350 0 0 {name=R8 w=0.5e-6 l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 320 0 0 {name=l103 lab=rsb}
C {lab_pin.sym} 400 380 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M5 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l105 lab=rsb}
C {lab_pin.sym} 580 200 2 0 {name=l106 lab=rstb}
C {lab_pin.sym} 620 230 0 0 {name=l107 lab=reset_sink}
C {lab_pin.sym} 620 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 0 {name=l109 lab=reset_sink}
C {lab_pin.sym} 580 350 2 0 {name=l110 lab=vbn}
C {lab_pin.sym} 620 380 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 350 0 0 {name=l112 lab=vss}
T {estimated wire loads} 1000 170 0 0 0.25 0.25 {}
C {capa.sym} 1000 250 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1000 220 0 0 {name=l113 lab=mp}
C {lab_pin.sym} 1000 280 0 0 {name=l114 lab=vss}
C {capa.sym} 1120 250 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1120 220 0 0 {name=l115 lab=mn}
C {lab_pin.sym} 1120 280 0 0 {name=l116 lab=vss}
C {capa.sym} 1240 250 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1240 220 0 0 {name=l117 lab=qp}
C {lab_pin.sym} 1240 280 0 0 {name=l118 lab=vss}
C {capa.sym} 1360 250 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1360 220 0 0 {name=l119 lab=qn}
C {lab_pin.sym} 1360 280 0 0 {name=l120 lab=vss}
C {capa.sym} 1480 250 0 0 {name=C5 m=1 value=20f}
C {lab_pin.sym} 1480 220 0 0 {name=l121 lab=qfp}
C {lab_pin.sym} 1480 280 0 0 {name=l122 lab=vss}
C {capa.sym} 1600 250 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} 1600 220 0 0 {name=l123 lab=qfn}
C {lab_pin.sym} 1600 280 0 0 {name=l124 lab=vss}

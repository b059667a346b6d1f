v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=code0}
C {ipin.sym} -800 -340 0 0 {name=p2 lab=code1}
C {ipin.sym} -800 -280 0 0 {name=p3 lab=code2}
C {ipin.sym} -800 -220 0 0 {name=p4 lab=code3}
C {ipin.sym} -800 -160 0 0 {name=p5 lab=sign}
C {ipin.sym} -800 -100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -800 -40 0 0 {name=p7 lab=tail_p}
C {iopin.sym} -800 20 0 0 {name=p8 lab=tail_m}
C {iopin.sym} -800 80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 140 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -500 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -470 0 0 {name=l1 lab=code0_b}
C {lab_pin.sym} -520 -500 0 0 {name=l2 lab=code0}
C {lab_pin.sym} -480 -530 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -500 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -400 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l5 lab=code0_b}
C {lab_pin.sym} -520 -400 0 0 {name=l6 lab=code0}
C {lab_pin.sym} -480 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -500 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -470 0 0 {name=l9 lab=code1_b}
C {lab_pin.sym} -360 -500 0 0 {name=l10 lab=code1}
C {lab_pin.sym} -320 -530 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -430 0 0 {name=l13 lab=code1_b}
C {lab_pin.sym} -360 -400 0 0 {name=l14 lab=code1}
C {lab_pin.sym} -320 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -320 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -500 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -470 0 0 {name=l17 lab=code2_b}
C {lab_pin.sym} -200 -500 0 0 {name=l18 lab=code2}
C {lab_pin.sym} -160 -530 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -160 -500 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -400 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -430 0 0 {name=l21 lab=code2_b}
C {lab_pin.sym} -200 -400 0 0 {name=l22 lab=code2}
C {lab_pin.sym} -160 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -160 -400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l25 lab=code3_b}
C {lab_pin.sym} -40 -500 0 0 {name=l26 lab=code3}
C {lab_pin.sym} 0 -530 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 0 -500 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -400 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l29 lab=code3_b}
C {lab_pin.sym} -40 -400 0 0 {name=l30 lab=code3}
C {lab_pin.sym} 0 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 0 -400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -500 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -470 0 0 {name=l33 lab=sign_b}
C {lab_pin.sym} 120 -500 0 0 {name=l34 lab=sign}
C {lab_pin.sym} 160 -530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 160 -500 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -400 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -430 0 0 {name=l37 lab=sign_b}
C {lab_pin.sym} 120 -400 0 0 {name=l38 lab=sign}
C {lab_pin.sym} 160 -370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 160 -400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MT0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} -520 -200 0 0 {name=l42 lab=code0}
C {lab_pin.sym} -480 -170 0 0 {name=l43 lab=gate0}
C {lab_pin.sym} -480 -200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MT0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l45 lab=gate0}
C {lab_pin.sym} -420 -200 0 0 {name=l46 lab=code0_b}
C {lab_pin.sym} -380 -230 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} -380 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -110 0 0 {name=l49 lab=gate0}
C {lab_pin.sym} -520 -80 0 0 {name=l50 lab=code0_b}
C {lab_pin.sym} -480 -50 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -480 -80 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MC0 l=0.5u w=7.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l53 lab=sum}
C {lab_pin.sym} -420 60 0 0 {name=l54 lab=gate0}
C {lab_pin.sym} -380 90 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -380 60 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} -220 -200 0 0 {name=l58 lab=code1}
C {lab_pin.sym} -180 -170 0 0 {name=l59 lab=gate1}
C {lab_pin.sym} -180 -200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MT1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -170 0 0 {name=l61 lab=gate1}
C {lab_pin.sym} -120 -200 0 0 {name=l62 lab=code1_b}
C {lab_pin.sym} -80 -230 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} -80 -200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 0 {name=l65 lab=gate1}
C {lab_pin.sym} -220 -80 0 0 {name=l66 lab=code1_b}
C {lab_pin.sym} -180 -50 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -180 -80 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MC1 l=0.5u w=14.68u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l69 lab=sum}
C {lab_pin.sym} -120 60 0 0 {name=l70 lab=gate1}
C {lab_pin.sym} -80 90 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -80 60 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 80 -200 0 0 {name=l74 lab=code2}
C {lab_pin.sym} 120 -170 0 0 {name=l75 lab=gate2}
C {lab_pin.sym} 120 -200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MT2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l77 lab=gate2}
C {lab_pin.sym} 180 -200 0 0 {name=l78 lab=code2_b}
C {lab_pin.sym} 220 -230 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 220 -200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l81 lab=gate2}
C {lab_pin.sym} 80 -80 0 0 {name=l82 lab=code2_b}
C {lab_pin.sym} 120 -50 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 120 -80 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MC2 l=0.5u w=29.36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l85 lab=sum}
C {lab_pin.sym} 180 60 0 0 {name=l86 lab=gate2}
C {lab_pin.sym} 220 90 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 380 -200 0 0 {name=l90 lab=code3}
C {lab_pin.sym} 420 -170 0 0 {name=l91 lab=gate3}
C {lab_pin.sym} 420 -200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MT3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l93 lab=gate3}
C {lab_pin.sym} 480 -200 0 0 {name=l94 lab=code3_b}
C {lab_pin.sym} 520 -230 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 520 -200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l97 lab=gate3}
C {lab_pin.sym} 380 -80 0 0 {name=l98 lab=code3_b}
C {lab_pin.sym} 420 -50 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 -80 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MC3 l=0.5u w=58.72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l101 lab=sum}
C {lab_pin.sym} 480 60 0 0 {name=l102 lab=gate3}
C {lab_pin.sym} 520 90 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l104 lab=vss}
T {bit k is 2^k fingers of 7.34u/0.5u, 147 uA each at vbn (1.47 unit tails), so the main LSB is 0.73 mA. These are 1.1 times the first design's currents: 1.15 and 1.2 times left the main predriver settling 88 and 78 % at fast.} -500 140 0 0 0.25 0.25 {}
T {every device here keeps m=1 because ngspice replaces an inner m by the instance m} -500 200 0 0 0.25 0.25 {}
T {bits are switched at the gate so that only the sign switch stands in series with the source} -500 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSP l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l105 lab=tail_p}
C {lab_pin.sym} -20 300 0 0 {name=l106 lab=sign_b}
C {lab_pin.sym} 20 330 0 0 {name=l107 lab=sum}
C {lab_pin.sym} 20 300 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MSM l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l109 lab=tail_m}
C {lab_pin.sym} 180 300 0 0 {name=l110 lab=sign}
C {lab_pin.sym} 220 330 0 0 {name=l111 lab=sum}
C {lab_pin.sym} 220 300 0 0 {name=l112 lab=vss}
T {sign switches drop about 0.11 V at full code and leave the bank about 0.33 V at cold} -100 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MBP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l113 lab=tail_p}
C {lab_pin.sym} 380 300 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MBM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l117 lab=tail_m}
C {lab_pin.sym} 580 300 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 620 330 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l120 lab=vss}
T {MBP and MBM bleed about 10 uA from each quad emitter all the time, so an idle half-quad cannot float its emitter up to the sign switch. The two bleeds cancel at the pads.} 380 360 0 0 0.25 0.25 {}

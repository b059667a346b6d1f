v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS clock converter} -400 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -740 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -680 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -620 0 0 {name=p4 lab=vcc}
C {iopin.sym} -600 -560 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=vss}
C {ipin.sym} -600 -440 0 0 {name=p7 lab=vbn}
T {Every device keeps m=1 and multiples are drawn with w or ng.} -400 -920 0 0 0.25 0.25 {}
T {preamp 0.4 mA, pp and pn between vcc-0.25 V and vcc-0.95 V} -320 -900 0 0 0.25 0.25 {}
T {dividers at 0.47 set the comparator inputs near 0.85 V} 100 -730 0 0 0.25 0.25 {}
T {comparator 300 uA} 500 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -800 0 0 {name=R1 w=2e-6 l=0.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -830 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -200 -770 0 0 {name=l2 lab=top}
C {sg13g2_pr/rppd.sym} -300 -650 0 0 {name=R2 w=0.5e-6 l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -680 0 0 {name=l3 lab=top}
C {lab_pin.sym} -300 -620 0 0 {name=l4 lab=pp}
C {sg13g2_pr/rppd.sym} -100 -650 0 0 {name=R3 w=0.5e-6 l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -680 0 0 {name=l5 lab=top}
C {lab_pin.sym} -100 -620 0 0 {name=l6 lab=pn}
C {sg13g2_pr/npn13G2.sym} -320 -450 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} -300 -480 0 0 {name=l7 lab=pn}
C {lab_pin.sym} -340 -450 2 0 {name=l8 lab=inp}
C {lab_pin.sym} -300 -420 0 0 {name=l9 lab=pre_tail}
C {lab_pin.sym} -300 -450 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} -120 -450 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 m=1 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} -100 -480 0 0 {name=l11 lab=pp}
C {lab_pin.sym} -140 -450 2 0 {name=l12 lab=inn}
C {lab_pin.sym} -100 -420 0 0 {name=l13 lab=pre_tail}
C {lab_pin.sym} -100 -450 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -300 0 0 {name=M1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l15 lab=pre_tail}
C {lab_pin.sym} -240 -300 2 0 {name=l16 lab=vbn}
C {lab_pin.sym} -200 -270 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -200 -300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -650 0 0 {name=R4 w=0.5e-6 l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -680 0 0 {name=l19 lab=pp}
C {lab_pin.sym} 100 -620 0 0 {name=l20 lab=sp}
C {sg13g2_pr/rppd.sym} 100 -450 0 0 {name=R5 w=0.5e-6 l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -480 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 100 -420 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 250 -650 0 0 {name=R6 w=0.5e-6 l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -680 0 0 {name=l23 lab=pn}
C {lab_pin.sym} 250 -620 0 0 {name=l24 lab=sn}
C {sg13g2_pr/rppd.sym} 250 -450 0 0 {name=R7 w=0.5e-6 l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -480 0 0 {name=l25 lab=sn}
C {lab_pin.sym} 250 -420 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -650 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 480 -650 2 0 {name=l28 lab=mirror}
C {lab_pin.sym} 520 -620 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 520 -650 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -680 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 680 -650 2 0 {name=l32 lab=mirror}
C {lab_pin.sym} 720 -620 0 0 {name=l33 lab=amp}
C {lab_pin.sym} 720 -650 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 480 -500 2 0 {name=l36 lab=sp}
C {lab_pin.sym} 520 -470 0 0 {name=l37 lab=common}
C {lab_pin.sym} 520 -500 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l39 lab=amp}
C {lab_pin.sym} 680 -500 2 0 {name=l40 lab=sn}
C {lab_pin.sym} 720 -470 0 0 {name=l41 lab=common}
C {lab_pin.sym} 720 -500 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=M6 l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l43 lab=common}
C {lab_pin.sym} 580 -350 2 0 {name=l44 lab=vbn}
C {lab_pin.sym} 620 -320 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 -350 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 -600 2 0 {name=l48 lab=amp}
C {lab_pin.sym} 1020 -570 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 1020 -600 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -450 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=l51 lab=mid}
C {lab_pin.sym} 980 -450 2 0 {name=l52 lab=amp}
C {lab_pin.sym} 1020 -420 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1020 -450 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M9 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 -600 2 0 {name=l56 lab=delayed}
C {lab_pin.sym} 1220 -570 0 0 {name=l57 lab=drive2}
C {lab_pin.sym} 1220 -600 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l59 lab=drive2}
C {lab_pin.sym} 1180 -450 2 0 {name=l60 lab=delayed}
C {lab_pin.sym} 1220 -420 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1220 -450 0 0 {name=l62 lab=vss}
C {capa.sym} 500 -200 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 500 -230 0 0 {name=l63 lab=pp}
C {lab_pin.sym} 500 -170 0 0 {name=l64 lab=vss}
C {capa.sym} 620 -200 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 620 -230 0 0 {name=l65 lab=pn}
C {lab_pin.sym} 620 -170 0 0 {name=l66 lab=vss}
C {capa.sym} 740 -200 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 740 -230 0 0 {name=l67 lab=amp}
C {lab_pin.sym} 740 -170 0 0 {name=l68 lab=vss}
C {capa.sym} 860 -200 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 860 -230 0 0 {name=l69 lab=out}
C {lab_pin.sym} 860 -170 0 0 {name=l70 lab=vss}
T {clock buffer for ck312's 640 fF (32 flip-flops, 16 latch-muxes, root buffer, 600 um of wire)} 1000 -1000 0 0 0.3 0.3 {}
T {four inverters from the comparator, fan-out about 3 a stage, P at twice N for equal edges} 1000 -960 0 0 0.25 0.25 {}
T {an even count keeps out in phase with amp, and ck625 (251 fF) and ck156 (52 fF) share the sizes} 1000 -930 0 0 0.25 0.25 {}
T {small first pair, the comparator's 300 uA slews amp} 1000 -700 0 0 0.25 0.25 {}
T {FO 4 from the first pair, behind R8} 1200 -700 0 0 0.25 0.25 {}
T {FO 3, about 70 fF in} 1400 -700 0 0 0.25 0.25 {}
T {FO 3 into ck312, about 210 fF in} 1600 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M11 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 -600 2 0 {name=l72 lab=drive2}
C {lab_pin.sym} 1420 -570 0 0 {name=l73 lab=drive3}
C {lab_pin.sym} 1420 -600 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -450 0 0 {name=M12 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l75 lab=drive3}
C {lab_pin.sym} 1380 -450 2 0 {name=l76 lab=drive2}
C {lab_pin.sym} 1420 -420 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1420 -450 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M13 l=0.13u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 -600 2 0 {name=l80 lab=drive3}
C {lab_pin.sym} 1620 -570 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1620 -600 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -450 0 0 {name=M14 l=0.13u w=36u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 0 {name=l83 lab=out}
C {lab_pin.sym} 1580 -450 2 0 {name=l84 lab=drive3}
C {lab_pin.sym} 1620 -420 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 -450 0 0 {name=l86 lab=vss}
T {estimated wire loads (the output's wire is in the deck's load)} 500 -120 0 0 0.25 0.25 {}
C {capa.sym} 980 -200 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 980 -230 0 0 {name=l87 lab=drive2}
C {lab_pin.sym} 980 -170 0 0 {name=l88 lab=vss}
C {capa.sym} 1100 -200 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 1100 -230 0 0 {name=l89 lab=drive3}
C {lab_pin.sym} 1100 -170 0 0 {name=l90 lab=vss}
T {R8 delays every output by about 75 ps at tt, nearly alike at every corner,} 1100 -380 0 0 0.25 0.25 {}
T {which centres ck625's launch in the tree's first-rank capture window} 1100 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R8 w=0.5e-6 l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l91 lab=mid}
C {lab_pin.sym} 1100 -270 0 0 {name=l92 lab=delayed}

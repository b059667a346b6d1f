v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ck}
C {opin.sym} -200 -400 0 0 {name=p4 lab=y}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ckn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=ckp}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 220 170 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 180 140 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l16 lab=vss}
T {ckp is ck through an always-on transmission gate that matches the ckn inverter, so the selector} 0 -120 0 0 0.25 0.25 {}
T {switches both ways on one edge. With ckp an inverter after ckn, y rose 85 ps late at slow on one ck edge and fell late on the other.} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=iap}
C {lab_pin.sym} 480 0 0 0 {name=l19 lab=a}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l21 lab=iap}
C {lab_pin.sym} 520 130 0 0 {name=l22 lab=na}
C {lab_pin.sym} 480 100 0 0 {name=l23 lab=ckn}
C {lab_pin.sym} 520 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=na}
C {lab_pin.sym} 520 230 0 0 {name=l26 lab=ian}
C {lab_pin.sym} 480 200 0 0 {name=l27 lab=ckp}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=ian}
C {lab_pin.sym} 520 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=a}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l34 lab=la}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=na}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 110 0 0 {name=l37 lab=la}
C {lab_pin.sym} 720 170 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 680 140 0 0 {name=l39 lab=na}
C {lab_pin.sym} 720 140 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=fap}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=la}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l45 lab=fap}
C {lab_pin.sym} 920 130 0 0 {name=l46 lab=na}
C {lab_pin.sym} 880 100 0 0 {name=l47 lab=ckp}
C {lab_pin.sym} 920 100 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l49 lab=na}
C {lab_pin.sym} 920 230 0 0 {name=l50 lab=fan}
C {lab_pin.sym} 880 200 0 0 {name=l51 lab=ckn}
C {lab_pin.sym} 920 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l53 lab=fan}
C {lab_pin.sym} 920 330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l55 lab=la}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l58 lab=ibp}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l61 lab=ibp}
C {lab_pin.sym} 1220 130 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1180 100 0 0 {name=l63 lab=ckn}
C {lab_pin.sym} 1220 100 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=ibn}
C {lab_pin.sym} 1180 200 0 0 {name=l67 lab=ckp}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l69 lab=ibn}
C {lab_pin.sym} 1220 330 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l71 lab=b}
C {lab_pin.sym} 1220 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l74 lab=lb}
C {lab_pin.sym} 1380 0 0 0 {name=l75 lab=nb}
C {lab_pin.sym} 1420 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 0 {name=l77 lab=lb}
C {lab_pin.sym} 1420 170 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1380 140 0 0 {name=l79 lab=nb}
C {lab_pin.sym} 1420 140 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l82 lab=fbp}
C {lab_pin.sym} 1580 0 0 0 {name=l83 lab=lb}
C {lab_pin.sym} 1620 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l85 lab=fbp}
C {lab_pin.sym} 1620 130 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 1580 100 0 0 {name=l87 lab=ckp}
C {lab_pin.sym} 1620 100 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1620 230 0 0 {name=l90 lab=fbn}
C {lab_pin.sym} 1580 200 0 0 {name=l91 lab=ckn}
C {lab_pin.sym} 1620 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l93 lab=fbn}
C {lab_pin.sym} 1620 330 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l95 lab=lb}
C {lab_pin.sym} 1620 300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MP13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1920 30 0 0 {name=l98 lab=idp}
C {lab_pin.sym} 1880 0 0 0 {name=l99 lab=lb}
C {lab_pin.sym} 1920 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MP14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l101 lab=idp}
C {lab_pin.sym} 1920 130 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 1880 100 0 0 {name=l103 lab=ckp}
C {lab_pin.sym} 1920 100 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l105 lab=nd}
C {lab_pin.sym} 1920 230 0 0 {name=l106 lab=idn}
C {lab_pin.sym} 1880 200 0 0 {name=l107 lab=ckn}
C {lab_pin.sym} 1920 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MN14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l109 lab=idn}
C {lab_pin.sym} 1920 330 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l111 lab=lb}
C {lab_pin.sym} 1920 300 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l114 lab=ld}
C {lab_pin.sym} 2080 0 0 0 {name=l115 lab=nd}
C {lab_pin.sym} 2120 0 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 110 0 0 {name=l117 lab=ld}
C {lab_pin.sym} 2120 170 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2080 140 0 0 {name=l119 lab=nd}
C {lab_pin.sym} 2120 140 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2320 30 0 0 {name=l122 lab=fdp}
C {lab_pin.sym} 2280 0 0 0 {name=l123 lab=ld}
C {lab_pin.sym} 2320 0 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MP17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l125 lab=fdp}
C {lab_pin.sym} 2320 130 0 0 {name=l126 lab=nd}
C {lab_pin.sym} 2280 100 0 0 {name=l127 lab=ckn}
C {lab_pin.sym} 2320 100 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l129 lab=nd}
C {lab_pin.sym} 2320 230 0 0 {name=l130 lab=fdn}
C {lab_pin.sym} 2280 200 0 0 {name=l131 lab=ckp}
C {lab_pin.sym} 2320 200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l133 lab=fdn}
C {lab_pin.sym} 2320 330 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2280 300 0 0 {name=l135 lab=ld}
C {lab_pin.sym} 2320 300 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2620 30 0 0 {name=l138 lab=sap}
C {lab_pin.sym} 2580 0 0 0 {name=l139 lab=la}
C {lab_pin.sym} 2620 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MP19 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l141 lab=sap}
C {lab_pin.sym} 2620 130 0 0 {name=l142 lab=yb}
C {lab_pin.sym} 2580 100 0 0 {name=l143 lab=ckp}
C {lab_pin.sym} 2620 100 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MN18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l145 lab=yb}
C {lab_pin.sym} 2620 230 0 0 {name=l146 lab=san}
C {lab_pin.sym} 2580 200 0 0 {name=l147 lab=ckn}
C {lab_pin.sym} 2620 200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MN19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l149 lab=san}
C {lab_pin.sym} 2620 330 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2580 300 0 0 {name=l151 lab=la}
C {lab_pin.sym} 2620 300 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP20 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l154 lab=sdp}
C {lab_pin.sym} 2780 0 0 0 {name=l155 lab=ld}
C {lab_pin.sym} 2820 0 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=MP21 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l157 lab=sdp}
C {lab_pin.sym} 2820 130 0 0 {name=l158 lab=yb}
C {lab_pin.sym} 2780 100 0 0 {name=l159 lab=ckn}
C {lab_pin.sym} 2820 100 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l161 lab=yb}
C {lab_pin.sym} 2820 230 0 0 {name=l162 lab=sdn}
C {lab_pin.sym} 2780 200 0 0 {name=l163 lab=ckp}
C {lab_pin.sym} 2820 200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MN21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l165 lab=sdn}
C {lab_pin.sym} 2820 330 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l167 lab=ld}
C {lab_pin.sym} 2820 300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 3020 30 0 0 {name=l170 lab=y}
C {lab_pin.sym} 2980 0 0 0 {name=l171 lab=yb}
C {lab_pin.sym} 3020 0 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 140 0 0 {name=MN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 110 0 0 {name=l173 lab=y}
C {lab_pin.sym} 3020 170 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2980 140 0 0 {name=l175 lab=yb}
C {lab_pin.sym} 3020 140 0 0 {name=l176 lab=vss}
T {Both inputs are sampled on the ck falling edge, mid-window for the rank before.} 500 -240 0 0 0.25 0.25 {}
T {a is on y after the ck falling edge, b after the following rising edge.} 500 -200 0 0 0.25 0.25 {}
T {Feedback inverters are clocked and never fight the input, so they stay at 0.3u.} 500 -160 0 0 0.25 0.25 {}
T {Selector and driver are wider because y carries the next stage and its wire.} 2600 440 0 0 0.25 0.25 {}
C {capa.sym} 3400 0 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 3400 -30 0 0 {name=l177 lab=ckn}
C {lab_pin.sym} 3400 30 0 0 {name=l178 lab=vss}
C {capa.sym} 3500 0 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 3500 -30 0 0 {name=l179 lab=ckp}
C {lab_pin.sym} 3500 30 0 0 {name=l180 lab=vss}
C {capa.sym} 3600 0 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 3600 -30 0 0 {name=l181 lab=la}
C {lab_pin.sym} 3600 30 0 0 {name=l182 lab=vss}
C {capa.sym} 3700 0 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 3700 -30 0 0 {name=l183 lab=ld}
C {lab_pin.sym} 3700 30 0 0 {name=l184 lab=vss}
C {capa.sym} 3800 0 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 3800 -30 0 0 {name=l185 lab=yb}
C {lab_pin.sym} 3800 30 0 0 {name=l186 lab=vss}
C {capa.sym} 3900 0 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 3900 -30 0 0 {name=l187 lab=y}
C {lab_pin.sym} 3900 30 0 0 {name=l188 lab=vss}
T {C1 to C6 are estimated wire loads, 10 fF on the output net} 3400 -100 0 0 0.25 0.25 {}

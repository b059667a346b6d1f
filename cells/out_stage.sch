v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=in0p}
C {ipin.sym} -900 -650 0 0 {name=p2 lab=in0n}
C {ipin.sym} -900 -600 0 0 {name=p3 lab=in1p}
C {ipin.sym} -900 -550 0 0 {name=p4 lab=in1n}
C {ipin.sym} -900 -500 0 0 {name=p5 lab=in2p}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=in2n}
C {ipin.sym} -900 -400 0 0 {name=p7 lab=in3p}
C {ipin.sym} -900 -350 0 0 {name=p8 lab=in3n}
C {ipin.sym} -900 -300 0 0 {name=p9 lab=in4p}
C {ipin.sym} -900 -250 0 0 {name=p10 lab=in4n}
C {iopin.sym} -900 -200 0 0 {name=p11 lab=tp0}
C {iopin.sym} -900 -150 0 0 {name=p12 lab=tm0}
C {iopin.sym} -900 -100 0 0 {name=p13 lab=tp1}
C {iopin.sym} -900 -50 0 0 {name=p14 lab=tm1}
C {iopin.sym} -900 0 0 0 {name=p15 lab=tp2}
C {iopin.sym} -900 50 0 0 {name=p16 lab=tm2}
C {iopin.sym} -900 100 0 0 {name=p17 lab=tp3}
C {iopin.sym} -900 150 0 0 {name=p18 lab=tm3}
C {iopin.sym} -900 200 0 0 {name=p19 lab=tp4}
C {iopin.sym} -900 250 0 0 {name=p20 lab=tm4}
C {iopin.sym} -900 300 0 0 {name=p21 lab=padp}
C {iopin.sym} -900 350 0 0 {name=p22 lab=padn}
C {iopin.sym} -900 400 0 0 {name=p23 lab=vcc}
C {iopin.sym} -900 450 0 0 {name=p24 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -500 0 0 0 {name=Q0A model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} -480 -30 0 0 {name=l1 lab=padn}
C {lab_pin.sym} -520 0 0 0 {name=l2 lab=in0p}
C {lab_pin.sym} -480 30 0 0 {name=l3 lab=tp0}
C {lab_pin.sym} -480 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -400 0 0 0 {name=Q0B model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} -380 -30 0 0 {name=l5 lab=padp}
C {lab_pin.sym} -420 0 0 0 {name=l6 lab=in0n}
C {lab_pin.sym} -380 30 0 0 {name=l7 lab=tp0}
C {lab_pin.sym} -380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -500 200 0 0 {name=Q0C model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} -480 170 0 0 {name=l9 lab=padp}
C {lab_pin.sym} -520 200 0 0 {name=l10 lab=in0p}
C {lab_pin.sym} -480 230 0 0 {name=l11 lab=tm0}
C {lab_pin.sym} -480 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -400 200 0 0 {name=Q0D model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} -380 170 0 0 {name=l13 lab=padn}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=in0n}
C {lab_pin.sym} -380 230 0 0 {name=l15 lab=tm0}
C {lab_pin.sym} -380 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -100 0 0 0 {name=Q1A model=npn13G2v spiceprefix=X Nx=4 El=5}
C {lab_pin.sym} -80 -30 0 0 {name=l21 lab=padn}
C {lab_pin.sym} -120 0 0 0 {name=l22 lab=in1p}
C {lab_pin.sym} -80 30 0 0 {name=l23 lab=tp1}
C {lab_pin.sym} -80 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=Q1B model=npn13G2v spiceprefix=X Nx=4 El=5}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=padp}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=in1n}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=tp1}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -100 200 0 0 {name=Q1C model=npn13G2v spiceprefix=X Nx=4 El=5}
C {lab_pin.sym} -80 170 0 0 {name=l29 lab=padp}
C {lab_pin.sym} -120 200 0 0 {name=l30 lab=in1p}
C {lab_pin.sym} -80 230 0 0 {name=l31 lab=tm1}
C {lab_pin.sym} -80 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 200 0 0 {name=Q1D model=npn13G2v spiceprefix=X Nx=4 El=5}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=padn}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=in1n}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=tm1}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 0 0 0 {name=Q2A model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 320 -30 0 0 {name=l41 lab=padn}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=in2p}
C {lab_pin.sym} 320 30 0 0 {name=l43 lab=tp2}
C {lab_pin.sym} 320 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 0 0 0 {name=Q2B model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 420 -30 0 0 {name=l45 lab=padp}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=in2n}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=tp2}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 200 0 0 {name=Q2C model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=padp}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=in2p}
C {lab_pin.sym} 320 230 0 0 {name=l51 lab=tm2}
C {lab_pin.sym} 320 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 200 0 0 {name=Q2D model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 420 170 0 0 {name=l53 lab=padn}
C {lab_pin.sym} 380 200 0 0 {name=l54 lab=in2n}
C {lab_pin.sym} 420 230 0 0 {name=l55 lab=tm2}
C {lab_pin.sym} 420 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 0 0 0 {name=Q3A model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 720 -30 0 0 {name=l61 lab=padn}
C {lab_pin.sym} 680 0 0 0 {name=l62 lab=in3p}
C {lab_pin.sym} 720 30 0 0 {name=l63 lab=tp3}
C {lab_pin.sym} 720 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 800 0 0 0 {name=Q3B model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=padp}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=in3n}
C {lab_pin.sym} 820 30 0 0 {name=l67 lab=tp3}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 200 0 0 {name=Q3C model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 720 170 0 0 {name=l69 lab=padp}
C {lab_pin.sym} 680 200 0 0 {name=l70 lab=in3p}
C {lab_pin.sym} 720 230 0 0 {name=l71 lab=tm3}
C {lab_pin.sym} 720 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 800 200 0 0 {name=Q3D model=npn13G2v spiceprefix=X Nx=2 El=5}
C {lab_pin.sym} 820 170 0 0 {name=l73 lab=padn}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=in3n}
C {lab_pin.sym} 820 230 0 0 {name=l75 lab=tm3}
C {lab_pin.sym} 820 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1100 0 0 0 {name=Q4A model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} 1120 -30 0 0 {name=l81 lab=padn}
C {lab_pin.sym} 1080 0 0 0 {name=l82 lab=in4p}
C {lab_pin.sym} 1120 30 0 0 {name=l83 lab=tp4}
C {lab_pin.sym} 1120 0 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 0 0 0 {name=Q4B model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} 1220 -30 0 0 {name=l85 lab=padp}
C {lab_pin.sym} 1180 0 0 0 {name=l86 lab=in4n}
C {lab_pin.sym} 1220 30 0 0 {name=l87 lab=tp4}
C {lab_pin.sym} 1220 0 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1100 200 0 0 {name=Q4C model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} 1120 170 0 0 {name=l89 lab=padp}
C {lab_pin.sym} 1080 200 0 0 {name=l90 lab=in4p}
C {lab_pin.sym} 1120 230 0 0 {name=l91 lab=tm4}
C {lab_pin.sym} 1120 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 200 0 0 {name=Q4D model=npn13G2v spiceprefix=X Nx=2 El=2.5}
C {lab_pin.sym} 1220 170 0 0 {name=l93 lab=padn}
C {lab_pin.sym} 1180 200 0 0 {name=l94 lab=in4n}
C {lab_pin.sym} 1220 230 0 0 {name=l95 lab=tm4}
C {lab_pin.sym} 1220 200 0 0 {name=l96 lab=vss}
T {tp pairs put in_k on the pads with positive sign, tm pairs with negative sign} -500 300 0 0 0.25 0.25 {}
T {full code at 1.4 to 2.2 mA per unit of Nx El/2.5 (main Nx=4 El=5 at 11 mA, post1 and post2 Nx=2 El=5 at 6.6 mA, pre and post3 Nx=2 El=2.5 at 4.4 mA)} -500 330 0 0 0.25 0.25 {}
T {npn13G2v because the off device sees up to 1.9 V at cold. El stays off 3u, whose PCell breaks a Metal1 endcap rule.} -500 360 0 0 0.25 0.25 {}
T {Main and post1 keep their first sizes although they sit in quasi-saturation: main at Nx=6 or Nx=8 took the return loss at slow to 7.2 to 7.7 dB and slowed the main predriver (16 ps of spread at Nx=8).} -500 390 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R1 w=30e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 1600 -370 0 0 {name=l102 lab=padp}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=R2 w=30e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 1800 -370 0 0 {name=l104 lab=padn}
T {rppd 30u x 5.5u, 50.0 ohm typical, 55.4 at slow, 45.0 at fast, rated 36 mA (1.2 mA/um)} 1600 -560 0 0 0.25 0.25 {}
T {rppd (170 ppm/K) in place of rsil (3100 ppm/K): rsil's 70.9 ohm at slow left no room for the drawn stage's wiring under the 8 dB return loss, and its body added 34 fF a pad} 1600 -530 0 0 0.25 0.25 {}
T {The worst static pattern at the 26.4 mA clamp puts at most 21 mA through one load when the line is terminated} 1600 -470 0 0 0.25 0.25 {}

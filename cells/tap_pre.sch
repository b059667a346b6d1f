v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -340 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -280 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -220 0 0 {name=p4 lab=outn}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vss}
C {ipin.sym} -700 -40 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/npn13G2.sym} -400 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -380 -270 0 0 {name=l3 lab=follow_p}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=follow_n}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -380 -180 0 0 {name=R1 w=0.5e-6 l=1.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -210 0 0 {name=l9 lab=follow_p}
C {lab_pin.sym} -380 -150 0 0 {name=l10 lab=base_p}
C {sg13g2_pr/rhigh.sym} -380 -60 0 0 {name=R2 w=1e-6 l=2.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -90 0 0 {name=l11 lab=base_p}
C {lab_pin.sym} -380 -30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 420 -180 0 0 {name=R3 w=0.5e-6 l=1.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -210 0 0 {name=l13 lab=follow_n}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=base_n}
C {sg13g2_pr/rhigh.sym} 420 -60 0 0 {name=R4 w=1e-6 l=2.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -90 0 0 {name=l15 lab=base_n}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=vss}
T {rppd 0.96k over rhigh 4.54k drops 0.175 of the follower level at 27 C (about 0.3 mA)} -650 -160 0 0 0.25 0.25 {}
T {R2 and R4 are rhigh (-2300 ppm/K) on purpose, so the share rises to 0.19 at 105 C for Vbc and falls to 0.14 at -20 C for tail Vds} -650 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -100 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -80 70 0 0 {name=l17 lab=outn}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=base_p}
C {lab_pin.sym} -80 130 0 0 {name=l19 lab=emit}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=base_n}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=emit}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} -80 -100 0 0 {name=R5 w=4e-6 l=0.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -130 0 0 {name=l25 lab=common}
C {lab_pin.sym} -80 -70 0 0 {name=l26 lab=outn}
C {sg13g2_pr/rppd.sym} 220 -100 0 0 {name=R6 w=4e-6 l=0.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -130 0 0 {name=l27 lab=common}
C {lab_pin.sym} 220 -70 0 0 {name=l28 lab=outp}
C {sg13g2_pr/rppd.sym} 70 -250 0 0 {name=R7 w=4e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 -280 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 70 -220 0 0 {name=l30 lab=common}
T {R7 (about 240 ohm) carries the tail plus the quad base current (about 90 uA on main) and sets the high level near VCC - 1.05 V. The 0.1 V below the first design's VCC - 0.95 V takes the conducting quads further from quasi-saturation, which holds the return loss at slow above 8 dB with the 1.1 times larger tap currents.} 100 -320 0 0 0.25 0.25 {}
T {loads about 70 ohm give 0.28 to 0.29 V at 4.3 mA. With 1.2 times the tap currents the 100 ohm loads settled 88.9 % in one UI at slow, and 70 ohm settles about 95 % at the 1.1 times used.} 260 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 260 0 0 {name=M1 l=0.5u w=215u ng=43 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 230 0 0 {name=l31 lab=emit}
C {lab_pin.sym} 60 260 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 100 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 100 260 0 0 {name=l34 lab=vss}
T {tail of 43 unit fingers, 4.3 mA} 120 320 0 0 0.25 0.25 {}
T {Q3 and Q4 are Nx=2, because at 3.2 mA an Nx=1 device lost a tenth of the swing at slow} -100 170 0 0 0.25 0.25 {}

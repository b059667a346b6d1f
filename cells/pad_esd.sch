v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1400 -400 0 0 {name=p1 lab=padp}
C {iopin.sym} 1400 -350 0 0 {name=p2 lab=padn}
C {iopin.sym} 1400 -300 0 0 {name=p3 lab=vcc}
C {iopin.sym} 1400 -250 0 0 {name=p4 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1600 -200 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1600 -170 0 0 {name=l106 lab=padp}
C {lab_pin.sym} 1570 -200 0 0 {name=l107 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1600 0 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 1570 0 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 1600 -30 0 0 {name=l109 lab=padp}
C {lab_pin.sym} 1600 30 0 0 {name=l110 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1800 -200 0 0 {name=D3 model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 1800 -170 0 0 {name=l112 lab=padn}
C {lab_pin.sym} 1770 -200 0 0 {name=l113 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1800 0 0 0 {name=D4 model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 1770 0 0 0 {name=l114 lab=vcc}
C {lab_pin.sym} 1800 -30 0 0 {name=l115 lab=padn}
C {lab_pin.sym} 1800 30 0 0 {name=l116 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C10 m=1 value=150f}
C {lab_pin.sym} 1600 170 0 0 {name=l117 lab=padp}
C {lab_pin.sym} 1600 230 0 0 {name=l118 lab=vss}
C {capa.sym} 1800 200 0 0 {name=C11 m=1 value=150f}
C {lab_pin.sym} 1800 170 0 0 {name=l119 lab=padn}
C {lab_pin.sym} 1800 230 0 0 {name=l120 lab=vss}
T {C10 and C11 are 150 fF pad estimates because the kit bondpad model is empty. The ESD diodes add about 50 fF.} 1600 300 0 0 0.25 0.25 {}
T {Kept apart from the drawn output stage because Magic cannot extract the kit ESD devices} 1600 330 0 0 0.25 0.25 {}

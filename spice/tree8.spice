* 8:1 CML serialiser tree

* Input j carries bit j of each 800 ps slot, and y emits bits 0 to 7 in
* that order. All eight inputs are captured on the rising edge of c1p (t0).
* Rank 2 runs on inverted ck2g5 and rank 3 on ck5, the phases that keep each
* capture clear of the data edges when every divided clock lags the rising
* edge of its source clock by d = 20 to 60 ps. With d5 from ck10 to ck5, d2
* from ck5 to ck2g5 and d1 from ck2g5 to ck1g25, bit 0 appears at y at
* t0 + 1100 ps - d1 - d2 plus the ck5 selector delay, and ff1 takes it on
* the ck10 rising edge at t0 + 1200 ps - d1 - d2 - d5 (1110 ps with every d
* at 30 ps).
.subckt tree8 d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c1p c1n c2p c2n c5p c5n yp yn vcc vss vbn

* rank 1 on ck1g25
xm10 d0p d0n d4p d4n c1p c1n r10p r10n vcc vss vbn mux2 m_latch=1 m_sel=1
xm11 d2p d2n d6p d6n c1p c1n r11p r11n vcc vss vbn mux2 m_latch=1 m_sel=1
xm12 d1p d1n d5p d5n c1p c1n r12p r12n vcc vss vbn mux2 m_latch=1 m_sel=1
xm13 d3p d3n d7p d7n c1p c1n r13p r13n vcc vss vbn mux2 m_latch=1 m_sel=1

* rank 2 on inverted ck2g5
xm20 r10p r10n r11p r11n c2n c2p r20p r20n vcc vss vbn mux2 m_latch=1 m_sel=1
xm21 r12p r12n r13p r13n c2n c2p r21p r21n vcc vss vbn mux2 m_latch=1 m_sel=1

* rank 3 on ck5
xm30 r20p r20n r21p r21n c5p c5n yp yn vcc vss vbn mux2 m_latch=2 m_sel=4
.ends tree8

* 8:1 CML serialiser tree

.subckt tree8 d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c1p c1n c2p c2n c5p c5n yp yn vcc vss vbn

* build rank 1 on the c1 port
* Input j carries bit j of each 800 ps slot, and y emits bits 0 to 7 in that order.
xm10 d0p d0n d4p d4n c1p c1n r10p r10n vcc vss vbn mux2 m_latch=1 m_sel=1
xm11 d2p d2n d6p d6n c1p c1n r11p r11n vcc vss vbn mux2 m_latch=1 m_sel=1
xm12 d1p d1n d5p d5n c1p c1n r12p r12n vcc vss vbn mux2 m_latch=1 m_sel=1
xm13 d3p d3n d7p d7n c1p c1n r13p r13n vcc vss vbn mux2 m_latch=1 m_sel=1

* build rank 2 on the inverted c2 port
xm20 r10p r10n r11p r11n c2n c2p r20p r20n vcc vss vbn mux2 m_latch=1 m_sel=1
xm21 r12p r12n r13p r13n c2n c2p r21p r21n vcc vss vbn mux2 m_latch=1 m_sel=1

* build rank 3 on ck5
xm30 r20p r20n r21p r21n c5p c5n yp yn vcc vss vbn mux2 m_latch=2 m_sel=4
.ends tree8

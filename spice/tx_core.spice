* Leodub transmit core

* divide and convert the clocks
.subckt tx_clock ckinp ckinn rst ckffp ckffn c5p c5n c2p c2n c1p c1n c1qp c1qn ck625 ck312 ck156 vcc vdd vss vbn
xclk ckinp ckinn ckffp ckffn ckdivp ckdivn vcc vss vbn clk_in
xdiv ckdivp ckdivn rst c5p c5n c2p c2n c1p c1n c1qp c1qn c625p c625n c312p c312n c156p c156n vcc vdd vss vbn div_chain
xdown625 c625p c625n ck625 vcc vdd vss vbn lvl_down
xdown312 c312p c312n ck312 vcc vdd vss vbn lvl_down
xdown156 c156p c156n ck156 vcc vdd vss vbn lvl_down
.ends tx_clock

.subckt tx_core ckinp ckinn rst iref lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7
+ code0_0 code0_1 code0_2 code0_3 sign0 code1_0 code1_1 code1_2 code1_3 sign1
+ code2_0 code2_1 code2_2 code2_3 sign2 code3_0 code3_1 code3_2 code3_3 sign3
+ code4_0 code4_1 code4_2 code4_3 sign4 ck625 ck312 ck156 padp padn vcc vdd vss

* bias the tails and make the clocks
xbias iref vbn vcc vdd vss bias
xclock ckinp ckinn rst ckp ckn c5p c5n c2p c2n c1p c1n c1qp c1qn ck625 ck312 ck156 vcc vdd vss vbn tx_clock

* shift each tree input from CMOS to CML
xup0 lane0 d0p d0n vcc vdd vss vbn lvl_up
xup1 lane1 d1p d1n vcc vdd vss vbn lvl_up
xup2 lane2 d2p d2n vcc vdd vss vbn lvl_up
xup3 lane3 d3p d3n vcc vdd vss vbn lvl_up
xup4 lane4 d4p d4n vcc vdd vss vbn lvl_up
xup5 lane5 d5p d5n vcc vdd vss vbn lvl_up
xup6 lane6 d6p d6n vcc vdd vss vbn lvl_up
xup7 lane7 d7p d7n vcc vdd vss vbn lvl_up

* serialise and retime
* The first rank captures on the falling edge of the slave latch's ck1g25, a quarter period after the
* master's. With lvl_down on its real load, the master's falling edge sat 73 ps from a branch
* transition at slow and 115 ps at cold, and no ck1g25 edge alone left 150 ps at every corner, so
* lvl_down's delay centres ck625's launch on this edge. Rank 2 captures on the falling ck2g5 edge to follow it
* (tree8 swaps its c2 pair inside).
xtree d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n c1n c1p c2p c2n c5p c5n serp sern
+ vcc vss vbn tree8
xchain serp sern ckp ckn q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n vcc vss vbn ff_chain

* drive the pads through the five taps
xffe q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n
+ code0_0 code0_1 code0_2 code0_3 sign0 code1_0 code1_1 code1_2 code1_3 sign1
+ code2_0 code2_1 code2_2 code2_3 sign2 code3_0 code3_1 code3_2 code3_3 sign3
+ code4_0 code4_1 code4_2 code4_3 sign4 padp padn vcc vdd vss vbn ffe
.ends tx_core

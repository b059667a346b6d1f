* Clock divider chain

* Six cml_div2 stages from ck10 share one reset. The first ck10 rising edge
* after the internal reset release sets every output high, so each later edge
* of a stage follows a rising edge of the stage before it.
* Delay from that ck10 rising edge at tt, with the lane's clock loads:
*   ck5 23 ps, ck2g5 59 ps, ck1g25 94 ps, ck625 116 ps, ck312 137 ps, ck156 157 ps
.subckt div_chain ckp ckn rst c5p c5n c2p c2n c1p c1n c1qp c1qn c625p c625n c312p c312n c156p c156n vcc vdd vss vbn

* 10 GHz stage at 6 mA, whose 1.5 mA followers also carry the ck5 mux2
xd5 ckp ckn rst q5p q5n c5p c5n m5p m5n vcc vdd vss vbn cml_div2 m=3

* 2 mA stages
xd2g5 c5p c5n rst q2p q2n c2p c2n m2p m2n vcc vdd vss vbn cml_div2
xd1g25 c2p c2n rst q1p q1n c1p c1n m1p m1n vcc vdd vss vbn cml_div2
xd625 c1p c1n rst q625p q625n c625p c625n m625p m625n vcc vdd vss vbn cml_div2
xd312 c625p c625n rst q312p q312n c312p c312n m312p m312n vcc vdd vss vbn cml_div2
xd156 c312p c312n rst q156p q156n c156p c156n m156p m156n vcc vdd vss vbn cml_div2

* ck1g25 from the master latch, 200 ps ahead of c1p, for the tree's first rank
xq1g25 m1p m1n c1qp c1qn vcc vss cml_follower
.ends div_chain

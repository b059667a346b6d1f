* Clock divider chain

.subckt div_chain ckp ckn rst c5p c5n c2p c2n c1p c1n c1qp c1qn c625p c625n c312p c312n c156p c156n vcc vdd vss vbn

* retime rst on the divider clock
* Every divider leaves reset on the ck10 edge after the one that releases this flip-flop.
xrst_up rst rsup rsun vcc vdd vss vbn lvl_up
xrst_master rsup rsun ckn ckp rsmp rsmn rsmfp rsmfn vcc vss vbn cml_latch m=2
xrst_slave rsmp rsmn ckp ckn rstp rstn rstfp rstfn vcc vss vbn cml_latch m=2
crstp rstp vss 20f

* divide ck10 at 6 mA
* Its 1.5 mA followers also carry the ck5 mux2.
xd5 ckp ckn rstp q5p q5n c5p c5n m5p m5n vcc vss vbn cml_div2 m=3

* divide ck5 down to ck156 at 2 mA
xd2g5 c5p c5n rstp q2p q2n c2p c2n m2p m2n vcc vss vbn cml_div2
xd1g25 c2p c2n rstp q1p q1n c1p c1n m1p m1n vcc vss vbn cml_div2
xd625 c1p c1n rstp q625p q625n c625p c625n m625p m625n vcc vss vbn cml_div2
xd312 c625p c625n rstp q312p q312n c312p c312n m312p m312n vcc vss vbn cml_div2
xd156 c312p c312n rstp q156p q156n c156p c156n m156p m156n vcc vss vbn cml_div2

* buffer the master latch's ck1g25 for the tree's first rank
* It leads c1p by a quarter period.
xq1g25 m1p m1n c1qp c1qn vcc vss cml_follower
.ends div_chain

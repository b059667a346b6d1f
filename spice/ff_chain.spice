* Full-rate flip-flop chain for the FFE taps

.subckt ff_chain dp dn ckp ckn q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n vcc vss vbn
+ params: m_ff=2

* retime the tree output in ff1
* q1 to q5 drive the pre, main, post1, post2 and post3 taps.
* The latches run at m_ff = 2, which holds 10 Gb/s at tt, slow and cold at half the current of m = 4.
xf1m dp dn ckn ckp f1p f1n f1fp f1fn vcc vss vbn cml_latch m={m_ff}
xf1s f1p f1n ckp ckn q1p q1n q1fp q1fn vcc vss vbn cml_latch m={m_ff}

* delay by one bit in ff2 to ff5
xf2m q1p q1n ckn ckp f2p f2n f2fp f2fn vcc vss vbn cml_latch m={m_ff}
xf2s f2p f2n ckp ckn q2p q2n q2fp q2fn vcc vss vbn cml_latch m={m_ff}
xf3m q2p q2n ckn ckp f3p f3n f3fp f3fn vcc vss vbn cml_latch m={m_ff}
xf3s f3p f3n ckp ckn q3p q3n q3fp q3fn vcc vss vbn cml_latch m={m_ff}
xf4m q3p q3n ckn ckp f4p f4n f4fp f4fn vcc vss vbn cml_latch m={m_ff}
xf4s f4p f4n ckp ckn q4p q4n q4fp q4fn vcc vss vbn cml_latch m={m_ff}
xf5m q4p q4n ckn ckp f5p f5n f5fp f5fn vcc vss vbn cml_latch m={m_ff}
xf5s f5p f5n ckp ckn q5p q5n q5fp q5fn vcc vss vbn cml_latch m={m_ff}

* add estimated wire loads
cf1p f1p vss 10f
cf1n f1n vss 10f
cf2p f2p vss 10f
cf2n f2n vss 10f
cf3p f3p vss 10f
cf3n f3n vss 10f
cf4p f4p vss 10f
cf4n f4n vss 10f
cf5p f5p vss 10f
cf5n f5n vss 10f
cq1p q1p vss 20f
cq1n q1n vss 20f
cq2p q2p vss 20f
cq2n q2n vss 20f
cq3p q3p vss 20f
cq3n q3n vss 20f
cq4p q4p vss 20f
cq4n q4n vss 20f
cq5p q5p vss 20f
cq5n q5n vss 20f
.ends ff_chain

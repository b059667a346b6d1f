* Five-tap FFE: predrivers, tail DACs and output stage

.subckt ffe q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n
+ code0_0 code0_1 code0_2 code0_3 sign0 code1_0 code1_1 code1_2 code1_3 sign1
+ code2_0 code2_1 code2_2 code2_3 sign2 code3_0 code3_1 code3_2 code3_3 sign3
+ code4_0 code4_1 code4_2 code4_3 sign4 padp padn vcc vdd vss vbn

* predrivers
xpre0 q1p q1n pre0p pre0n vcc vss vbn tap_pre
xpre1 q2p q2n pre1p pre1n vcc vss vbn tap_pre
xpre2 q3p q3n pre2p pre2n vcc vss vbn tap_pre
xpre3 q4p q4n pre3p pre3n vcc vss vbn tap_pre
xpre4 q5p q5n pre4p pre4n vcc vss vbn tap_pre

* tail DACs, m in units of half the pre tap (2.2 mA of full scale)
xdac0 code0_0 code0_1 code0_2 code0_3 sign0 vbn tp0 tm0 vdd vss tap_dac m=2
xdac1 code1_0 code1_1 code1_2 code1_3 sign1 vbn tp1 tm1 vdd vss tap_dac m=5
xdac2 code2_0 code2_1 code2_2 code2_3 sign2 vbn tp2 tm2 vdd vss tap_dac m=3
xdac3 code3_0 code3_1 code3_2 code3_3 sign3 vbn tp3 tm3 vdd vss tap_dac m=3
xdac4 code4_0 code4_1 code4_2 code4_3 sign4 vbn tp4 tm4 vdd vss tap_dac m=2

* predriver outputs to the drawn stage's pins, not drawn
cw0p pre0p vss 10f
cw0n pre0n vss 10f
cw1p pre1p vss 10f
cw1n pre1n vss 10f
cw2p pre2p vss 10f
cw2n pre2n vss 10f
cw3p pre3p vss 10f
cw3n pre3n vss 10f
cw4p pre4p vss 10f
cw4n pre4n vss 10f

* summing output stage
xout pre0p pre0n pre1p pre1n pre2p pre2n pre3p pre3n pre4p pre4n tp0 tm0 tp1 tm1 tp2 tm2 tp3 tm3 tp4 tm4
+ padp padn vcc vss out_stage

* pads and ESD
xpad padp padn vcc vss pad_esd
.ends ffe

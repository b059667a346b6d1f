* Leodub output return loss

.include $ROOT/spice/ffe.spice

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref 0 iref 100u
Xbias iref vbn vcc vdd 0 bias

* hold every predriver input at data 1 through 50 ohm, at collector levels
V0p src0p 0 {vcc}
V0n src0n 0 {vcc-0.3}
R0p src0p q1p 50
R0n src0n q1n 50
V1p src1p 0 {vcc}
V1n src1n 0 {vcc-0.3}
R1p src1p q2p 50
R1n src1n q2n 50
V2p src2p 0 {vcc}
V2n src2n 0 {vcc-0.3}
R2p src2p q3p 50
R2n src2n q3n 50
V3p src3p 0 {vcc}
V3n src3n 0 {vcc-0.3}
R3p src3p q4p 50
R3n src3n q4n 50
V4p src4p 0 {vcc}
V4n src4n 0 {vcc-0.3}
R4p src4p q5p 50
R4n src4n q5n 50

* reset codes, main alone at 15
Vc00 code0_0 0 0
Vc01 code0_1 0 0
Vc02 code0_2 0 0
Vc03 code0_3 0 0
Vs0 sign0 0 0
Vc10 code1_0 0 {vdd}
Vc11 code1_1 0 {vdd}
Vc12 code1_2 0 {vdd}
Vc13 code1_3 0 {vdd}
Vs1 sign1 0 0
Vc20 code2_0 0 0
Vc21 code2_1 0 0
Vc22 code2_2 0 0
Vc23 code2_3 0 0
Vs2 sign2 0 0
Vc30 code3_0 0 0
Vc31 code3_1 0 0
Vc32 code3_2 0 0
Vc33 code3_3 0 0
Vs3 sign3 0 0
Vc40 code4_0 0 0
Vc41 code4_1 0 0
Vc42 code4_2 0 0
Vc43 code4_3 0 0
Vs4 sign4 0 0

xffe q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n code0_0 code0_1 code0_2 code0_3 sign0 code1_0 code1_1 code1_2 code1_3 sign1 code2_0 code2_1 code2_2 code2_3 sign2 code3_0 code3_1 code3_2 code3_3 sign3 code4_0 code4_1 code4_2 code4_3 sign4 padp padn vcc vdd 0 vbn ffe

* 100 ohm differential port as two 50 ohm halves
* The centre tap is held at AC ground by a bench capacitor, so the DC load is the plain 100 ohm
* receiver.
Rportp padp portp 50
Rportn padn portn 50
Vportp portp centre dc 0 ac 0.5
Vportn centre portn dc 0 ac 0.5
Ccentre centre 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the code level
op
let supply = v(vdd)
set vdd_level = $&supply

* reset codes
echo return_loss: reset codes, differential
ac lin 500 10meg 5g
let pad_v = v(padp)-v(padn)
let pad_i = (v(portp)-v(padp)-v(portn)+v(padn))/100
let zdd = pad_v/pad_i
let rl_db = -20*log10(mag((zdd-100)/(zdd+100)))
wrdata return_loss_reset.dat rl_db zdd

* trained codes: pre -4, main 15, post1 14, post2 -12, post3 -1
alter @vc02[dc] = $vdd_level
alter @vs0[dc] = $vdd_level
alter @vc21[dc] = $vdd_level
alter @vc22[dc] = $vdd_level
alter @vc23[dc] = $vdd_level
alter @vc32[dc] = $vdd_level
alter @vc33[dc] = $vdd_level
alter @vs3[dc] = $vdd_level
alter @vc40[dc] = $vdd_level
alter @vs4[dc] = $vdd_level
echo return_loss: trained codes, differential
ac lin 500 10meg 5g
let pad_v = v(padp)-v(padn)
let pad_i = (v(portp)-v(padp)-v(portn)+v(padn))/100
let zdd = pad_v/pad_i
let rl_db = -20*log10(mag((zdd-100)/(zdd+100)))
wrdata return_loss_trained.dat rl_db zdd

rusage time
.endc

.end

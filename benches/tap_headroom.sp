* Tap headroom at the 24 mA clamp

.param side=1 flip=0

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref 0 iref 100u
Xbias iref vbn vcc vdd 0 bias

* unit tail probe at vbn
Vprobe probe 0 0.4
Xunit probe vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* data drive through 50 ohm, collector levels
* pre
V0p src0p 0 DC {vcc} PWL(0 {vcc} 1600p {vcc} 1625p {vcc-0.3} 1700p {vcc-0.3} 1725p {vcc} 1900p {vcc} 1925p {vcc-0.3} 2100p {vcc-0.3} 2125p {vcc} 2400p {vcc} 2425p {vcc-0.3} 2500p {vcc-0.3} 2525p {vcc} 2600p {vcc} 2625p {vcc-0.3} 2900p {vcc-0.3} 2925p {vcc} 3000p {vcc} 3025p {vcc-0.3} 3100p {vcc-0.3} 3125p {vcc} 3300p {vcc} 3325p {vcc-0.3} 3400p {vcc-0.3} 3425p {vcc})
V0n src0n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1600p {vcc-0.3} 1625p {vcc} 1700p {vcc} 1725p {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2100p {vcc} 2125p {vcc-0.3} 2400p {vcc-0.3} 2425p {vcc} 2500p {vcc} 2525p {vcc-0.3} 2600p {vcc-0.3} 2625p {vcc} 2900p {vcc} 2925p {vcc-0.3} 3000p {vcc-0.3} 3025p {vcc} 3100p {vcc} 3125p {vcc-0.3} 3300p {vcc-0.3} 3325p {vcc} 3400p {vcc} 3425p {vcc-0.3})
R0p src0p d0p 50
R0n src0n d0n 50
* main
V1p src1p 0 DC {vcc-0.3*flip} PWL(0 {vcc} 1500p {vcc} 1525p {vcc-0.3} 1600p {vcc-0.3} 1625p {vcc} 1700p {vcc} 1725p {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc} 2000p {vcc} 2025p {vcc-0.3} 2200p {vcc-0.3} 2225p {vcc} 2500p {vcc} 2525p {vcc-0.3} 2600p {vcc-0.3} 2625p {vcc} 2700p {vcc} 2725p {vcc-0.3} 3000p {vcc-0.3} 3025p {vcc} 3100p {vcc} 3125p {vcc-0.3} 3200p {vcc-0.3} 3225p {vcc} 3400p {vcc} 3425p {vcc-0.3})
V1n src1n 0 DC {vcc-0.3*(1-flip)} PWL(0 {vcc-0.3} 1500p {vcc-0.3} 1525p {vcc} 1600p {vcc} 1625p {vcc-0.3} 1700p {vcc-0.3} 1725p {vcc} 1800p {vcc} 1825p {vcc-0.3} 2000p {vcc-0.3} 2025p {vcc} 2200p {vcc} 2225p {vcc-0.3} 2500p {vcc-0.3} 2525p {vcc} 2600p {vcc} 2625p {vcc-0.3} 2700p {vcc-0.3} 2725p {vcc} 3000p {vcc} 3025p {vcc-0.3} 3100p {vcc-0.3} 3125p {vcc} 3200p {vcc} 3225p {vcc-0.3} 3400p {vcc-0.3} 3425p {vcc})
R1p src1p d1p 50
R1n src1n d1n 50
* post1
V2p src2p 0 DC {vcc} PWL(0 {vcc} 1600p {vcc} 1625p {vcc-0.3} 1700p {vcc-0.3} 1725p {vcc} 1800p {vcc} 1825p {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2100p {vcc} 2125p {vcc-0.3} 2300p {vcc-0.3} 2325p {vcc} 2600p {vcc} 2625p {vcc-0.3} 2700p {vcc-0.3} 2725p {vcc} 2800p {vcc} 2825p {vcc-0.3} 3100p {vcc-0.3} 3125p {vcc} 3200p {vcc} 3225p {vcc-0.3} 3300p {vcc-0.3} 3325p {vcc})
V2n src2n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1600p {vcc-0.3} 1625p {vcc} 1700p {vcc} 1725p {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc} 1900p {vcc} 1925p {vcc-0.3} 2100p {vcc-0.3} 2125p {vcc} 2300p {vcc} 2325p {vcc-0.3} 2600p {vcc-0.3} 2625p {vcc} 2700p {vcc} 2725p {vcc-0.3} 2800p {vcc-0.3} 2825p {vcc} 3100p {vcc} 3125p {vcc-0.3} 3200p {vcc-0.3} 3225p {vcc} 3300p {vcc} 3325p {vcc-0.3})
R2p src2p d2p 50
R2n src2n d2n 50
* post2
V3p src3p 0 DC {vcc} PWL(0 {vcc} 1700p {vcc} 1725p {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc} 1900p {vcc} 1925p {vcc-0.3} 2000p {vcc-0.3} 2025p {vcc} 2200p {vcc} 2225p {vcc-0.3} 2400p {vcc-0.3} 2425p {vcc} 2700p {vcc} 2725p {vcc-0.3} 2800p {vcc-0.3} 2825p {vcc} 2900p {vcc} 2925p {vcc-0.3} 3200p {vcc-0.3} 3225p {vcc} 3300p {vcc} 3325p {vcc-0.3} 3400p {vcc-0.3} 3425p {vcc})
V3n src3n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1700p {vcc-0.3} 1725p {vcc} 1800p {vcc} 1825p {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2000p {vcc} 2025p {vcc-0.3} 2200p {vcc-0.3} 2225p {vcc} 2400p {vcc} 2425p {vcc-0.3} 2700p {vcc-0.3} 2725p {vcc} 2800p {vcc} 2825p {vcc-0.3} 2900p {vcc-0.3} 2925p {vcc} 3200p {vcc} 3225p {vcc-0.3} 3300p {vcc-0.3} 3325p {vcc} 3400p {vcc} 3425p {vcc-0.3})
R3p src3p d3p 50
R3n src3n d3n 50
* post3
V4p src4p 0 DC {vcc} PWL(0 {vcc} 1800p {vcc} 1825p {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2000p {vcc} 2025p {vcc-0.3} 2100p {vcc-0.3} 2125p {vcc} 2300p {vcc} 2325p {vcc-0.3} 2500p {vcc-0.3} 2525p {vcc} 2800p {vcc} 2825p {vcc-0.3} 2900p {vcc-0.3} 2925p {vcc} 3000p {vcc} 3025p {vcc-0.3} 3300p {vcc-0.3} 3325p {vcc} 3400p {vcc} 3425p {vcc-0.3})
V4n src4n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc} 1900p {vcc} 1925p {vcc-0.3} 2000p {vcc-0.3} 2025p {vcc} 2100p {vcc} 2125p {vcc-0.3} 2300p {vcc-0.3} 2325p {vcc} 2500p {vcc} 2525p {vcc-0.3} 2800p {vcc-0.3} 2825p {vcc} 2900p {vcc} 2925p {vcc-0.3} 3000p {vcc-0.3} 3025p {vcc} 3300p {vcc} 3325p {vcc-0.3} 3400p {vcc-0.3} 3425p {vcc})
R4p src4p d4p 50
R4n src4n d4n 50

* predrivers
Xpre0 d0p d0n in0p in0n vcc 0 vbn tap_pre
Xpre1 d1p d1n in1p in1n vcc 0 vbn tap_pre
Xpre2 d2p d2n in2p in2n vcc 0 vbn tap_pre
Xpre3 d3p d3n in3p in3n vcc 0 vbn tap_pre
Xpre4 d4p d4n in4p in4n vcc 0 vbn tap_pre

* tap codes: pre 8, main 15, post1 15, post2 7, post3 15, all signs positive
Vc00 code00 0 0
Vc01 code01 0 0
Vc02 code02 0 0
Vc03 code03 0 {vdd*side}
Vs0 sign0 0 0
Xdac0 code00 code01 code02 code03 sign0 vbn tp0 tm0 vdd 0 tap_dac m=2
Vc10 code10 0 {vdd}
Vc11 code11 0 {vdd}
Vc12 code12 0 {vdd}
Vc13 code13 0 {vdd}
Vs1 sign1 0 0
Xdac1 code10 code11 code12 code13 sign1 vbn tp1 tm1 vdd 0 tap_dac m=5
Vc20 code20 0 {vdd*side}
Vc21 code21 0 {vdd*side}
Vc22 code22 0 {vdd*side}
Vc23 code23 0 {vdd*side}
Vs2 sign2 0 0
Xdac2 code20 code21 code22 code23 sign2 vbn tp2 tm2 vdd 0 tap_dac m=3
Vc30 code30 0 {vdd*side}
Vc31 code31 0 {vdd*side}
Vc32 code32 0 {vdd*side}
Vc33 code33 0 0
Vs3 sign3 0 0
Xdac3 code30 code31 code32 code33 sign3 vbn tp3 tm3 vdd 0 tap_dac m=2
Vc40 code40 0 {vdd*side}
Vc41 code41 0 {vdd*side}
Vc42 code42 0 {vdd*side}
Vc43 code43 0 {vdd*side}
Vs4 sign4 0 0
Xdac4 code40 code41 code42 code43 sign4 vbn tp4 tm4 vdd 0 tap_dac m=2

* output stage and far-end load
Xout in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n tp0 tm0 tp1 tm1 tp2 tm2 tp3 tm3 tp4 tm4 padp padn vcc 0 out_stage
Rload padp padn 100

.option method=gear

.control
set num_threads=1
define mx(x, y) (x+y+abs(x-y))/2
define mn(x, y) (x+y-abs(x-y))/2

* run static pattern then 20 bits
echo tap_headroom: transient with all taps at 24 mA
tran 1p 3.6n
let win = time gt 0.3n
let below = -10*(1-win)
let above = 10*(1-win)
let pad_low = mn(v(padp), v(padn))
let pad_high = mx(v(padp), v(padn))

* find quad extremes
let quad_vbc_max = -10
let quad_vce_max = -10
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(in0p), v(in0n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(tp0), v(tm0)))*win+below))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(in1p), v(in1n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(tp1), v(tm1)))*win+below))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(in2p), v(in2n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(tp2), v(tm2)))*win+below))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(in3p), v(in3n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(tp3), v(tm3)))*win+below))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(in4p), v(in4n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(tp4), v(tm4)))*win+below))

* find predriver and DAC extremes
let pre_vbc_max = -10
let pre_vce_min = 10
let pre_tail_vds_min = 10
let dac_vds_min = 10
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xpre0.base_p)-v(in0n), v(xpre0.base_n)-v(in0p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(in0n), v(in0p))-v(xpre0.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xpre0.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xdac0.sum)*win+above))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xpre1.base_p)-v(in1n), v(xpre1.base_n)-v(in1p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(in1n), v(in1p))-v(xpre1.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xpre1.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xdac1.sum)*win+above))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xpre2.base_p)-v(in2n), v(xpre2.base_n)-v(in2p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(in2n), v(in2p))-v(xpre2.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xpre2.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xdac2.sum)*win+above))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xpre3.base_p)-v(in3n), v(xpre3.base_n)-v(in3p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(in3n), v(in3p))-v(xpre3.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xpre3.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xdac3.sum)*win+above))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xpre4.base_p)-v(in4n), v(xpre4.base_n)-v(in4p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(in4n), v(in4p))-v(xpre4.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xpre4.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xdac4.sum)*win+above))

* read static levels and currents
let pre_high = mx(v(in1p), v(in1n))
meas tran pre_high_static find pre_high at=1.4n
meas tran vcc_static find v(vcc) at=1.4n
meas tran icc find i(vvcc) at=1.4n
meas tran idd find i(vvdd) at=1.4n
meas tran iunit find i(vprobe) at=1.4n
let pre_high_below_vcc_v = vcc_static-pre_high_static
let vcc_ma = -1000*icc
let vdd_ma = -1000*idd
let bias_unit_ua = -1e6*iunit
print quad_vbc_max
print quad_vce_max
print pre_vbc_max
print pre_vce_min
print pre_tail_vds_min
print dac_vds_min
print pre_high_below_vcc_v
print vcc_ma
print vdd_ma
print bias_unit_ua

* measure main alone at code 15
echo tap_headroom: main tap alone, both data states
alterparam side=0
alterparam flip=0
reset
op
let high_state = v(padp)-v(padn)
set high_mv = $&high_state
alterparam flip=1
reset
op
let main_swing_mvppd = 1000*($high_mv - (v(padp)-v(padn)))
print main_swing_mvppd
.endc

.end

* Tap headroom at the clamp
* written by benches/make_tap_headroom.py from its bit lists; edit that and run it again

.include $ROOT/spice/ffe.spice

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref 0 iref 100u
Xbias iref vbn vcc vdd 0 bias

* probe a unit tail at vbn
Vprobe probe 0 0.4
Xunit probe vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* drive each tap one UI after the last through 50 ohm, at collector levels
V0p src0p 0 DC {vcc} PWL(0 {vcc} 1500p {vcc} 1525p {vcc-0.3} 2300p {vcc-0.3} 2325p {vcc} 2400p {vcc} 2425p {vcc-0.3} 3200p {vcc-0.3} 3225p {vcc} 4000p {vcc} 4025p {vcc-0.3} 4100p {vcc-0.3} 4125p {vcc} 4900p {vcc} 4925p {vcc-0.3} 5000p {vcc-0.3} 5025p {vcc} 5100p {vcc} 5125p {vcc-0.3} 5300p {vcc-0.3} 5325p {vcc} 5500p {vcc} 5525p {vcc-0.3} 5600p {vcc-0.3} 5625p {vcc})
V0n src0n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1500p {vcc-0.3} 1525p {vcc} 2300p {vcc} 2325p {vcc-0.3} 2400p {vcc-0.3} 2425p {vcc} 3200p {vcc} 3225p {vcc-0.3} 4000p {vcc-0.3} 4025p {vcc} 4100p {vcc} 4125p {vcc-0.3} 4900p {vcc-0.3} 4925p {vcc} 5000p {vcc} 5025p {vcc-0.3} 5100p {vcc-0.3} 5125p {vcc} 5300p {vcc} 5325p {vcc-0.3} 5500p {vcc-0.3} 5525p {vcc} 5600p {vcc} 5625p {vcc-0.3})
R0p src0p q1p 50
R0n src0n q1n 50
V1p src1p 0 DC {vcc} PWL(0 {vcc} 1600p {vcc} 1625p {vcc-0.3} 2400p {vcc-0.3} 2425p {vcc} 2500p {vcc} 2525p {vcc-0.3} 3300p {vcc-0.3} 3325p {vcc} 4100p {vcc} 4125p {vcc-0.3} 4200p {vcc-0.3} 4225p {vcc} 5000p {vcc} 5025p {vcc-0.3} 5100p {vcc-0.3} 5125p {vcc} 5200p {vcc} 5225p {vcc-0.3} 5400p {vcc-0.3} 5425p {vcc} 5600p {vcc} 5625p {vcc-0.3})
V1n src1n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1600p {vcc-0.3} 1625p {vcc} 2400p {vcc} 2425p {vcc-0.3} 2500p {vcc-0.3} 2525p {vcc} 3300p {vcc} 3325p {vcc-0.3} 4100p {vcc-0.3} 4125p {vcc} 4200p {vcc} 4225p {vcc-0.3} 5000p {vcc-0.3} 5025p {vcc} 5100p {vcc} 5125p {vcc-0.3} 5200p {vcc-0.3} 5225p {vcc} 5400p {vcc} 5425p {vcc-0.3} 5600p {vcc-0.3} 5625p {vcc})
R1p src1p q2p 50
R1n src1n q2n 50
V2p src2p 0 DC {vcc} PWL(0 {vcc} 1700p {vcc} 1725p {vcc-0.3} 2500p {vcc-0.3} 2525p {vcc} 2600p {vcc} 2625p {vcc-0.3} 3400p {vcc-0.3} 3425p {vcc} 4200p {vcc} 4225p {vcc-0.3} 4300p {vcc-0.3} 4325p {vcc} 5100p {vcc} 5125p {vcc-0.3} 5200p {vcc-0.3} 5225p {vcc} 5300p {vcc} 5325p {vcc-0.3} 5500p {vcc-0.3} 5525p {vcc})
V2n src2n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1700p {vcc-0.3} 1725p {vcc} 2500p {vcc} 2525p {vcc-0.3} 2600p {vcc-0.3} 2625p {vcc} 3400p {vcc} 3425p {vcc-0.3} 4200p {vcc-0.3} 4225p {vcc} 4300p {vcc} 4325p {vcc-0.3} 5100p {vcc-0.3} 5125p {vcc} 5200p {vcc} 5225p {vcc-0.3} 5300p {vcc-0.3} 5325p {vcc} 5500p {vcc} 5525p {vcc-0.3})
R2p src2p q3p 50
R2n src2n q3n 50
V3p src3p 0 DC {vcc} PWL(0 {vcc} 1800p {vcc} 1825p {vcc-0.3} 2600p {vcc-0.3} 2625p {vcc} 2700p {vcc} 2725p {vcc-0.3} 3500p {vcc-0.3} 3525p {vcc} 4300p {vcc} 4325p {vcc-0.3} 4400p {vcc-0.3} 4425p {vcc} 5200p {vcc} 5225p {vcc-0.3} 5300p {vcc-0.3} 5325p {vcc} 5400p {vcc} 5425p {vcc-0.3} 5600p {vcc-0.3} 5625p {vcc})
V3n src3n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1800p {vcc-0.3} 1825p {vcc} 2600p {vcc} 2625p {vcc-0.3} 2700p {vcc-0.3} 2725p {vcc} 3500p {vcc} 3525p {vcc-0.3} 4300p {vcc-0.3} 4325p {vcc} 4400p {vcc} 4425p {vcc-0.3} 5200p {vcc-0.3} 5225p {vcc} 5300p {vcc} 5325p {vcc-0.3} 5400p {vcc-0.3} 5425p {vcc} 5600p {vcc} 5625p {vcc-0.3})
R3p src3p q4p 50
R3n src3n q4n 50
V4p src4p 0 DC {vcc} PWL(0 {vcc} 1900p {vcc} 1925p {vcc-0.3} 2700p {vcc-0.3} 2725p {vcc} 2800p {vcc} 2825p {vcc-0.3} 3600p {vcc-0.3} 3625p {vcc} 4400p {vcc} 4425p {vcc-0.3} 4500p {vcc-0.3} 4525p {vcc} 5300p {vcc} 5325p {vcc-0.3} 5400p {vcc-0.3} 5425p {vcc} 5500p {vcc} 5525p {vcc-0.3})
V4n src4n 0 DC {vcc-0.3} PWL(0 {vcc-0.3} 1900p {vcc-0.3} 1925p {vcc} 2700p {vcc} 2725p {vcc-0.3} 2800p {vcc-0.3} 2825p {vcc} 3600p {vcc} 3625p {vcc-0.3} 4400p {vcc-0.3} 4425p {vcc} 4500p {vcc} 4525p {vcc-0.3} 5300p {vcc-0.3} 5325p {vcc} 5400p {vcc} 5425p {vcc-0.3} 5500p {vcc-0.3} 5525p {vcc})
R4p src4p q5p 50
R4n src4n q5n 50

* hold the codes at the clamp, every sign positive
Vc00 code0_0 0 0
Vc01 code0_1 0 0
Vc02 code0_2 0 0
Vc03 code0_3 0 {vdd}
Vs0 sign0 0 0
Vc10 code1_0 0 {vdd}
Vc11 code1_1 0 {vdd}
Vc12 code1_2 0 {vdd}
Vc13 code1_3 0 {vdd}
Vs1 sign1 0 0
Vc20 code2_0 0 {vdd}
Vc21 code2_1 0 {vdd}
Vc22 code2_2 0 {vdd}
Vc23 code2_3 0 {vdd}
Vs2 sign2 0 0
Vc30 code3_0 0 0
Vc31 code3_1 0 0
Vc32 code3_2 0 0
Vc33 code3_3 0 {vdd}
Vs3 sign3 0 0
Vc40 code4_0 0 0
Vc41 code4_1 0 {vdd}
Vc42 code4_2 0 0
Vc43 code4_3 0 {vdd}
Vs4 sign4 0 0

* load the FFE with the far-end termination
xffe q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n code0_0 code0_1 code0_2 code0_3 sign0 code1_0 code1_1 code1_2 code1_3 sign1 code2_0 code2_1 code2_2 code2_3 sign2 code3_0 code3_1 code3_2 code3_3 sign3 code4_0 code4_1 code4_2 code4_3 sign4 padp padn vcc vdd 0 vbn ffe
Rload padp padn 100

.option method=gear

.control
set num_threads=1
define mx(x, y) (x+y+abs(x-y))/2
define mn(x, y) (x+y-abs(x-y))/2

* run the static worst pattern, then the stream
echo tap_headroom: transient with every tap at the clamp
tran 1p 5900p
let win = time gt 0.3n
let below = -10*(1-win)
let above = 10*(1-win)
let pad_low = mn(v(padp), v(padn))
let pad_high = mx(v(padp), v(padn))

* find quad, predriver and DAC extremes
let quad_vbc_max = -10
let quad_vce_max = -10
let pre_vbc_max = -10
let pre_vce_min = 10
let pre_tail_vds_min = 10
let dac_vds_min = 10
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre0p), v(xffe.pre0n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp0), v(xffe.tm0)))*win+below))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre0.base_p)-v(xffe.pre0n), v(xffe.xpre0.base_n)-v(xffe.pre0p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre0n), v(xffe.pre0p))-v(xffe.xpre0.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre0.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac0.sum)*win+above))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre1p), v(xffe.pre1n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp1), v(xffe.tm1)))*win+below))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre1.base_p)-v(xffe.pre1n), v(xffe.xpre1.base_n)-v(xffe.pre1p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre1n), v(xffe.pre1p))-v(xffe.xpre1.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre1.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac1.sum)*win+above))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre2p), v(xffe.pre2n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp2), v(xffe.tm2)))*win+below))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre2.base_p)-v(xffe.pre2n), v(xffe.xpre2.base_n)-v(xffe.pre2p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre2n), v(xffe.pre2p))-v(xffe.xpre2.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre2.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac2.sum)*win+above))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre3p), v(xffe.pre3n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp3), v(xffe.tm3)))*win+below))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre3.base_p)-v(xffe.pre3n), v(xffe.xpre3.base_n)-v(xffe.pre3p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre3n), v(xffe.pre3p))-v(xffe.xpre3.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre3.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac3.sum)*win+above))
let quad_vbc_max = mx(quad_vbc_max, vecmax((mx(v(xffe.pre4p), v(xffe.pre4n))-pad_low)*win+below))
let quad_vce_max = mx(quad_vce_max, vecmax((pad_high-mn(v(xffe.tp4), v(xffe.tm4)))*win+below))
let pre_vbc_max = mx(pre_vbc_max, vecmax((mx(v(xffe.xpre4.base_p)-v(xffe.pre4n), v(xffe.xpre4.base_n)-v(xffe.pre4p)))*win+below))
let pre_vce_min = mn(pre_vce_min, vecmin((mn(v(xffe.pre4n), v(xffe.pre4p))-v(xffe.xpre4.emit))*win+above))
let pre_tail_vds_min = mn(pre_tail_vds_min, vecmin(v(xffe.xpre4.emit)*win+above))
let dac_vds_min = mn(dac_vds_min, vecmin(v(xffe.xdac4.sum)*win+above))

* settle the main predriver into the main quad
let main_in = v(xffe.pre1p)-v(xffe.pre1n)
meas tran run_low find main_in at=2.395e-09
meas tran one_peak max main_in from=2.4e-09 to=2.56e-09
meas tran run_high find main_in at=4.095e-09
meas tran zero_peak min main_in from=4.1e-09 to=4.26e-09
let settle_one = 100*(one_peak-run_low)/(run_high-run_low)
let settle_zero = 100*(run_high-zero_peak)/(run_high-run_low)
let pre_settle_pct = mn(settle_one, settle_zero)
let pre_swing_v = (run_high-run_low)/2

* read static levels and currents
let pre_high = mx(v(xffe.pre1p), v(xffe.pre1n))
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
print pre_settle_pct
print settle_one
print settle_zero
print pre_swing_v
print pre_high_below_vcc_v
print vcc_ma
print vdd_ma
print bias_unit_ua

* bound sg13_lv voltages by node spread, bulks at the rails
let supply = v(vdd)[0]
set vdd_level = $&supply

* read the intrinsic junctions at DC before the power-up ramp is set
echo tap_headroom: intrinsic Vbc of the quads at the clamp and at the trained codes
let high = v(vcc)[0]
let low = high-0.3
set data_high = $&high
set data_low = $&low
alter @v0p[dc] = $data_high
alter @v0n[dc] = $data_low
alter @v1p[dc] = $data_high
alter @v1n[dc] = $data_low
alter @v2p[dc] = $data_high
alter @v2n[dc] = $data_low
alter @v3p[dc] = $data_high
alter @v3n[dc] = $data_low
alter @v4p[dc] = $data_high
alter @v4n[dc] = $data_low
op
let vbci = @q.xffe.xout.xq0a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0a.qnpn13g2v[ic]
echo vbci clamp 0 q0a $&vbci $&collector
let vbci = @q.xffe.xout.xq0b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0b.qnpn13g2v[ic]
echo vbci clamp 0 q0b $&vbci $&collector
let vbci = @q.xffe.xout.xq0c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0c.qnpn13g2v[ic]
echo vbci clamp 0 q0c $&vbci $&collector
let vbci = @q.xffe.xout.xq0d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0d.qnpn13g2v[ic]
echo vbci clamp 0 q0d $&vbci $&collector
let vbci = @q.xffe.xout.xq1a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1a.qnpn13g2v[ic]
echo vbci clamp 0 q1a $&vbci $&collector
let vbci = @q.xffe.xout.xq1b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1b.qnpn13g2v[ic]
echo vbci clamp 0 q1b $&vbci $&collector
let vbci = @q.xffe.xout.xq1c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1c.qnpn13g2v[ic]
echo vbci clamp 0 q1c $&vbci $&collector
let vbci = @q.xffe.xout.xq1d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1d.qnpn13g2v[ic]
echo vbci clamp 0 q1d $&vbci $&collector
let vbci = @q.xffe.xout.xq2a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2a.qnpn13g2v[ic]
echo vbci clamp 0 q2a $&vbci $&collector
let vbci = @q.xffe.xout.xq2b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2b.qnpn13g2v[ic]
echo vbci clamp 0 q2b $&vbci $&collector
let vbci = @q.xffe.xout.xq2c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2c.qnpn13g2v[ic]
echo vbci clamp 0 q2c $&vbci $&collector
let vbci = @q.xffe.xout.xq2d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2d.qnpn13g2v[ic]
echo vbci clamp 0 q2d $&vbci $&collector
let vbci = @q.xffe.xout.xq3a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3a.qnpn13g2v[ic]
echo vbci clamp 0 q3a $&vbci $&collector
let vbci = @q.xffe.xout.xq3b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3b.qnpn13g2v[ic]
echo vbci clamp 0 q3b $&vbci $&collector
let vbci = @q.xffe.xout.xq3c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3c.qnpn13g2v[ic]
echo vbci clamp 0 q3c $&vbci $&collector
let vbci = @q.xffe.xout.xq3d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3d.qnpn13g2v[ic]
echo vbci clamp 0 q3d $&vbci $&collector
let vbci = @q.xffe.xout.xq4a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4a.qnpn13g2v[ic]
echo vbci clamp 0 q4a $&vbci $&collector
let vbci = @q.xffe.xout.xq4b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4b.qnpn13g2v[ic]
echo vbci clamp 0 q4b $&vbci $&collector
let vbci = @q.xffe.xout.xq4c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4c.qnpn13g2v[ic]
echo vbci clamp 0 q4c $&vbci $&collector
let vbci = @q.xffe.xout.xq4d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4d.qnpn13g2v[ic]
echo vbci clamp 0 q4d $&vbci $&collector
alter @vc00[dc] = 0
alter @vc01[dc] = $vdd_level
alter @vc02[dc] = 0
alter @vc03[dc] = 0
alter @vs0[dc] = $vdd_level
alter @vc10[dc] = $vdd_level
alter @vc11[dc] = $vdd_level
alter @vc12[dc] = $vdd_level
alter @vc13[dc] = $vdd_level
alter @vs1[dc] = 0
alter @vc20[dc] = $vdd_level
alter @vc21[dc] = 0
alter @vc22[dc] = $vdd_level
alter @vc23[dc] = $vdd_level
alter @vs2[dc] = 0
alter @vc30[dc] = $vdd_level
alter @vc31[dc] = 0
alter @vc32[dc] = 0
alter @vc33[dc] = $vdd_level
alter @vs3[dc] = $vdd_level
alter @vc40[dc] = 0
alter @vc41[dc] = $vdd_level
alter @vc42[dc] = 0
alter @vc43[dc] = 0
alter @vs4[dc] = $vdd_level
echo tap_headroom: trained codes, every tap's current on padn
alter @v0p[dc] = $data_low
alter @v0n[dc] = $data_high
alter @v1p[dc] = $data_high
alter @v1n[dc] = $data_low
alter @v2p[dc] = $data_high
alter @v2n[dc] = $data_low
alter @v3p[dc] = $data_low
alter @v3n[dc] = $data_high
alter @v4p[dc] = $data_low
alter @v4n[dc] = $data_high
op
let vbci = @q.xffe.xout.xq0a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0a.qnpn13g2v[ic]
echo vbci trained 0 q0a $&vbci $&collector
let vbci = @q.xffe.xout.xq0b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0b.qnpn13g2v[ic]
echo vbci trained 0 q0b $&vbci $&collector
let vbci = @q.xffe.xout.xq0c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0c.qnpn13g2v[ic]
echo vbci trained 0 q0c $&vbci $&collector
let vbci = @q.xffe.xout.xq0d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0d.qnpn13g2v[ic]
echo vbci trained 0 q0d $&vbci $&collector
let vbci = @q.xffe.xout.xq1a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1a.qnpn13g2v[ic]
echo vbci trained 0 q1a $&vbci $&collector
let vbci = @q.xffe.xout.xq1b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1b.qnpn13g2v[ic]
echo vbci trained 0 q1b $&vbci $&collector
let vbci = @q.xffe.xout.xq1c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1c.qnpn13g2v[ic]
echo vbci trained 0 q1c $&vbci $&collector
let vbci = @q.xffe.xout.xq1d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1d.qnpn13g2v[ic]
echo vbci trained 0 q1d $&vbci $&collector
let vbci = @q.xffe.xout.xq2a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2a.qnpn13g2v[ic]
echo vbci trained 0 q2a $&vbci $&collector
let vbci = @q.xffe.xout.xq2b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2b.qnpn13g2v[ic]
echo vbci trained 0 q2b $&vbci $&collector
let vbci = @q.xffe.xout.xq2c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2c.qnpn13g2v[ic]
echo vbci trained 0 q2c $&vbci $&collector
let vbci = @q.xffe.xout.xq2d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2d.qnpn13g2v[ic]
echo vbci trained 0 q2d $&vbci $&collector
let vbci = @q.xffe.xout.xq3a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3a.qnpn13g2v[ic]
echo vbci trained 0 q3a $&vbci $&collector
let vbci = @q.xffe.xout.xq3b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3b.qnpn13g2v[ic]
echo vbci trained 0 q3b $&vbci $&collector
let vbci = @q.xffe.xout.xq3c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3c.qnpn13g2v[ic]
echo vbci trained 0 q3c $&vbci $&collector
let vbci = @q.xffe.xout.xq3d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3d.qnpn13g2v[ic]
echo vbci trained 0 q3d $&vbci $&collector
let vbci = @q.xffe.xout.xq4a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4a.qnpn13g2v[ic]
echo vbci trained 0 q4a $&vbci $&collector
let vbci = @q.xffe.xout.xq4b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4b.qnpn13g2v[ic]
echo vbci trained 0 q4b $&vbci $&collector
let vbci = @q.xffe.xout.xq4c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4c.qnpn13g2v[ic]
echo vbci trained 0 q4c $&vbci $&collector
let vbci = @q.xffe.xout.xq4d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4d.qnpn13g2v[ic]
echo vbci trained 0 q4d $&vbci $&collector
echo tap_headroom: trained codes, every tap's current on padp
alter @v0p[dc] = $data_high
alter @v0n[dc] = $data_low
alter @v1p[dc] = $data_low
alter @v1n[dc] = $data_high
alter @v2p[dc] = $data_low
alter @v2n[dc] = $data_high
alter @v3p[dc] = $data_high
alter @v3n[dc] = $data_low
alter @v4p[dc] = $data_high
alter @v4n[dc] = $data_low
op
let vbci = @q.xffe.xout.xq0a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0a.qnpn13g2v[ic]
echo vbci trained 1 q0a $&vbci $&collector
let vbci = @q.xffe.xout.xq0b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0b.qnpn13g2v[ic]
echo vbci trained 1 q0b $&vbci $&collector
let vbci = @q.xffe.xout.xq0c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0c.qnpn13g2v[ic]
echo vbci trained 1 q0c $&vbci $&collector
let vbci = @q.xffe.xout.xq0d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq0d.qnpn13g2v[ic]
echo vbci trained 1 q0d $&vbci $&collector
let vbci = @q.xffe.xout.xq1a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1a.qnpn13g2v[ic]
echo vbci trained 1 q1a $&vbci $&collector
let vbci = @q.xffe.xout.xq1b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1b.qnpn13g2v[ic]
echo vbci trained 1 q1b $&vbci $&collector
let vbci = @q.xffe.xout.xq1c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1c.qnpn13g2v[ic]
echo vbci trained 1 q1c $&vbci $&collector
let vbci = @q.xffe.xout.xq1d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq1d.qnpn13g2v[ic]
echo vbci trained 1 q1d $&vbci $&collector
let vbci = @q.xffe.xout.xq2a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2a.qnpn13g2v[ic]
echo vbci trained 1 q2a $&vbci $&collector
let vbci = @q.xffe.xout.xq2b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2b.qnpn13g2v[ic]
echo vbci trained 1 q2b $&vbci $&collector
let vbci = @q.xffe.xout.xq2c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2c.qnpn13g2v[ic]
echo vbci trained 1 q2c $&vbci $&collector
let vbci = @q.xffe.xout.xq2d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq2d.qnpn13g2v[ic]
echo vbci trained 1 q2d $&vbci $&collector
let vbci = @q.xffe.xout.xq3a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3a.qnpn13g2v[ic]
echo vbci trained 1 q3a $&vbci $&collector
let vbci = @q.xffe.xout.xq3b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3b.qnpn13g2v[ic]
echo vbci trained 1 q3b $&vbci $&collector
let vbci = @q.xffe.xout.xq3c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3c.qnpn13g2v[ic]
echo vbci trained 1 q3c $&vbci $&collector
let vbci = @q.xffe.xout.xq3d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq3d.qnpn13g2v[ic]
echo vbci trained 1 q3d $&vbci $&collector
let vbci = @q.xffe.xout.xq4a.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4a.qnpn13g2v[ic]
echo vbci trained 1 q4a $&vbci $&collector
let vbci = @q.xffe.xout.xq4b.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4b.qnpn13g2v[ic]
echo vbci trained 1 q4b $&vbci $&collector
let vbci = @q.xffe.xout.xq4c.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4c.qnpn13g2v[ic]
echo vbci trained 1 q4c $&vbci $&collector
let vbci = @q.xffe.xout.xq4d.qnpn13g2v[vbc]
let collector = @q.xffe.xout.xq4d.qnpn13g2v[ic]
echo vbci trained 1 q4d $&vbci $&collector
alter @v0p[dc] = $data_high
alter @v0n[dc] = $data_low
alter @v1p[dc] = $data_high
alter @v1n[dc] = $data_low
alter @v2p[dc] = $data_high
alter @v2n[dc] = $data_low
alter @v3p[dc] = $data_high
alter @v3n[dc] = $data_low
alter @v4p[dc] = $data_high
alter @v4n[dc] = $data_low

* Reach these operating points by ramping the supplies, as at power-up, so that an emitter
* without a bleed keeps the charge that the ramp leaves on it.
optran 0 0 0 100p 20n 0
echo tap_headroom: sg13_lv voltages with zero
alter @vc00[dc] = 0
alter @vc01[dc] = 0
alter @vc02[dc] = 0
alter @vc03[dc] = 0
alter @vs0[dc] = 0
alter @vc10[dc] = 0
alter @vc11[dc] = 0
alter @vc12[dc] = 0
alter @vc13[dc] = 0
alter @vs1[dc] = 0
alter @vc20[dc] = 0
alter @vc21[dc] = 0
alter @vc22[dc] = 0
alter @vc23[dc] = 0
alter @vs2[dc] = 0
alter @vc30[dc] = 0
alter @vc31[dc] = 0
alter @vc32[dc] = 0
alter @vc33[dc] = 0
alter @vs3[dc] = 0
alter @vc40[dc] = 0
alter @vc41[dc] = 0
alter @vc42[dc] = 0
alter @vc43[dc] = 0
alter @vs4[dc] = 0
tran 1p 3500p
let win = time gt 0.3n
let lv_high = vecmax(v(vdd))
let lv_low = 0
let emitter_zero_v = 0
let lv_high = mx(lv_high, vecmax(v(xffe.tp0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre0.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre0.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre1.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre1.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre2.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre2.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre3.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre3.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp4)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp4)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm4)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm4)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre4.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre4.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate3)*win))
let emitter_zero_v = mx(emitter_zero_v, vecmax(mx(v(xffe.tp0), v(xffe.tm0))*win))
let emitter_zero_v = mx(emitter_zero_v, vecmax(mx(v(xffe.tp1), v(xffe.tm1))*win))
let emitter_zero_v = mx(emitter_zero_v, vecmax(mx(v(xffe.tp2), v(xffe.tm2))*win))
let emitter_zero_v = mx(emitter_zero_v, vecmax(mx(v(xffe.tp3), v(xffe.tm3))*win))
let emitter_zero_v = mx(emitter_zero_v, vecmax(mx(v(xffe.tp4), v(xffe.tm4))*win))
let lv_zero_v = lv_high-lv_low
print emitter_zero_v
print lv_zero_v
set lv_zero = $&lv_zero_v
echo tap_headroom: sg13_lv voltages with operating
alter @vc00[dc] = 0
alter @vc01[dc] = $vdd_level
alter @vc02[dc] = 0
alter @vc03[dc] = 0
alter @vs0[dc] = $vdd_level
alter @vc10[dc] = $vdd_level
alter @vc11[dc] = $vdd_level
alter @vc12[dc] = $vdd_level
alter @vc13[dc] = $vdd_level
alter @vs1[dc] = 0
alter @vc20[dc] = $vdd_level
alter @vc21[dc] = 0
alter @vc22[dc] = $vdd_level
alter @vc23[dc] = $vdd_level
alter @vs2[dc] = 0
alter @vc30[dc] = $vdd_level
alter @vc31[dc] = 0
alter @vc32[dc] = 0
alter @vc33[dc] = $vdd_level
alter @vs3[dc] = $vdd_level
alter @vc40[dc] = 0
alter @vc41[dc] = $vdd_level
alter @vc42[dc] = 0
alter @vc43[dc] = 0
alter @vs4[dc] = $vdd_level
tran 1p 3500p
let win = time gt 0.3n
let lv_high = vecmax(v(vdd))
let lv_low = 0
let emitter_operating_v = 0
let lv_high = mx(lv_high, vecmax(v(xffe.tp0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre0.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre0.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac0.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac0.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre1.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre1.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac1.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac1.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre2.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre2.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac2.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac2.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre3.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre3.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac3.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac3.gate3)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tp4)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tp4)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.tm4)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.tm4)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.sum)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.sum)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xpre4.emit)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xpre4.emit)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate0)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate0)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate1)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate1)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate2)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate2)*win))
let lv_high = mx(lv_high, vecmax(v(xffe.xdac4.gate3)*win))
let lv_low = mn(lv_low, vecmin(v(xffe.xdac4.gate3)*win))
let emitter_operating_v = mx(emitter_operating_v, vecmax(mx(v(xffe.tp0), v(xffe.tm0))*win))
let emitter_operating_v = mx(emitter_operating_v, vecmax(mx(v(xffe.tp1), v(xffe.tm1))*win))
let emitter_operating_v = mx(emitter_operating_v, vecmax(mx(v(xffe.tp2), v(xffe.tm2))*win))
let emitter_operating_v = mx(emitter_operating_v, vecmax(mx(v(xffe.tp3), v(xffe.tm3))*win))
let emitter_operating_v = mx(emitter_operating_v, vecmax(mx(v(xffe.tp4), v(xffe.tm4))*win))
let lv_operating_v = lv_high-lv_low
print emitter_operating_v
print lv_operating_v
set lv_operating = $&lv_operating_v
let lv_max_v = mx($lv_zero, $lv_operating)
print lv_max_v
rusage time
.endc

.end

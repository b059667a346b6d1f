* CML data path tree and flip-flop chain

.include $ROOT/build/rate.spice

* supplies and bias, one supply per block so that each current can be read
vcc vcc 0 {vcc}
vtree vcc_tree 0 {vcc}
vchain vcc_chain 0 {vcc}
vclock vcc_clock 0 {vcc}
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 100u
xbias iref vbn vcc vdd 0 bias

* bench clock at the bit rate as in the lane, a sine of 0.8 Vppd open circuit through 50 ohm
* per side, DC-coupled at clk_in's common mode (0.744 vcc)
vck10p ck_source_p 0 sin({0.744*vcc} 0.2 {bit_rate} 0 0 -45)
vck10n ck_source_n 0 sin({0.744*vcc} 0.2 {bit_rate} 0 0 135)
rck10p ck_source_p ckinp 50
rck10n ck_source_n ckinn 50

* Release the reset at 1 ns, so that the dividers start on a known ck10 edge. The release
* stays at 1 ns whatever the bit rate.
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rst_source rst 100

* clock path as in tx_core
xclock ckinp ckinn rst ck10p ck10n c5p c5n c2p c2n c1p c1n c1qp c1qn ck625 ck312 ck156
+ vcc_clock vdd 0 vbn tx_clock

* lvl_down's whole loads as clocks.clock_loads sums them: 32 flip-flop clock pins, 16 and 8
* latch-mux clock inputs, the logic's clock root and input buffer, and 600, 250 and 250 um of wire
cl312 ck312 0 637.45f
cl625 ck625 0 251.2f
cl156 ck156 0 52.45f

* PRBS7 data at an eighth of the bit rate, input j carries serial bits j, j+8, ...
* Edges last one unit interval and fall half a ck1g25 period from the first rank's capturing
* edges, the rising edges of c1n, which follow those of c1qn by two unit intervals. The delay puts
* the first slot's capture on the second such edge after reset release at tt.
.param data_delay={24.2*unit}
vd0p sd0p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} 0) td={data_delay}
vd0n sd0n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} -0.3) td={data_delay}
rd0p sd0p d0p 50
rd0n sd0n d0n 50
vd1p sd1p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} 0) td={data_delay}
vd1n sd1n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} -0.3) td={data_delay}
rd1p sd1p d1p 50
rd1n sd1n d1n 50
vd2p sd2p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} -0.3) td={data_delay}
vd2n sd2n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} 0) td={data_delay}
rd2p sd2p d2p 50
rd2n sd2n d2n 50
vd3p sd3p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} -0.3) td={data_delay}
vd3n sd3n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} 0) td={data_delay}
rd3p sd3p d3p 50
rd3n sd3n d3n 50
vd4p sd4p vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} 0) td={data_delay}
vd4n sd4n vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} -0.3) td={data_delay}
rd4p sd4p d4p 50
rd4n sd4n d4n 50
vd5p sd5p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} -0.3) td={data_delay}
vd5n sd5n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} 0) td={data_delay}
rd5p sd5p d5p 50
rd5n sd5n d5n 50
vd6p sd6p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} -0.3) td={data_delay}
vd6n sd6n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} 0) td={data_delay}
rd6p sd6p d6p 50
rd6n sd6n d6n 50
vd7p sd7p vcc pwl(0 -0.3 {4.9*unit} -0.3 {5.9*unit} -0.3 {12.9*unit} -0.3 {13.9*unit} 0 {20.9*unit} 0 {21.9*unit} -0.3) td={data_delay}
vd7n sd7n vcc pwl(0 0 {4.9*unit} 0 {5.9*unit} 0 {12.9*unit} 0 {13.9*unit} -0.3 {20.9*unit} -0.3 {21.9*unit} 0) td={data_delay}
rd7p sd7p d7p 50
rd7n sd7n d7n 50

* device under test, wired to the clocks as in tx_core
xtree d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n d7p d7n
+ c1n c1p c2p c2n c5p c5n yp yn vcc_tree 0 vbn tree8
xff yp yn ck10p ck10n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n vcc_chain 0 vbn ff_chain

* load each tap with its predriver, whose outputs drive 100 fF in place of the output quads
xpre1 q1p q1n pre1p pre1n vcc 0 vbn tap_pre
cpre1p pre1p 0 100f
cpre1n pre1n 0 100f
xpre2 q2p q2n pre2p pre2n vcc 0 vbn tap_pre
cpre2p pre2p 0 100f
cpre2n pre2n 0 100f
xpre3 q3p q3n pre3p pre3n vcc 0 vbn tap_pre
cpre3p pre3p 0 100f
cpre3n pre3n 0 100f
xpre4 q4p q4n pre4p pre4n vcc 0 vbn tap_pre
cpre4p pre4p 0 100f
cpre4n pre4n 0 100f
xpre5 q5p q5n pre5p pre5n vcc 0 vbn tap_pre
cpre5p pre5p 0 100f
cpre5n pre5n 0 100f

* add 10 fF of wire on each tap line
ctp1 q1p 0 10f
ctn1 q1n 0 10f
ctp2 q2p 0 10f
ctn2 q2n 0 10f
ctp3 q3p 0 10f
ctn3 q3n 0 10f
ctp4 q4p 0 10f
ctn4 q4n 0 10f
ctp5 q5p 0 10f
ctn5 q5n 0 10f

.include $ROOT/spice/mux2.spice
.include $ROOT/spice/tree8.spice
.include $ROOT/spice/ff_chain.spice
.include $ROOT/spice/div_chain.spice
.include $ROOT/spice/tx_core.spice

.control
set num_threads=1

* Find the operating point by a pseudo-transient, as in the cml_clock bench, because Newton
* iteration fails with the divider's reset flip-flop in the deck. benches/hand_deck.py puts each of
* its tries here in turn, the one for the corner's temperature first.
OPERATING_POINT

* run the clocks, tree and chain, and average each supply current over the last two ck1g25 periods
* Pass the stop and averaging times as text in ns, because a time in seconds given by $& keeps
* six digits and can end an average one step short of the run's last point.
let stop_ns = 74 * unit * 1e9
let average_from_ns = stop_ns - 16 * unit * 1e9
set stop_time = "$&stop_ns"
set average_from = "$&average_from_ns"
tran 2p {$stop_time}n
meas tran tree_average avg i(vtree) from={$average_from}n to={$stop_time}n
meas tran chain_average avg i(vchain) from={$average_from}n to={$stop_time}n
meas tran clock_average avg i(vclock) from={$average_from}n to={$stop_time}n
let tree_ma = -1000 * tree_average
let chain_ma = -1000 * chain_average
let clock_ma = -1000 * clock_average
echo "tree_ma = $&tree_ma"
echo "chain_ma = $&chain_ma"
echo "clock_ma = $&clock_ma"

* time the run from the divided clocks
meas tran t_release when v(rst)={vdd/2} fall=1
meas tran t_ck5 when v(c5p)=v(c5n) rise=1 from=$&t_release
meas tran t_capture when v(c1n)=v(c1p) rise=2 from=$&t_release
let slot_start = t_capture - 1.4 * unit
meas tran t_first_ck10 when v(ck10p)=v(ck10n) rise=1 from=$&slot_start
let last_search = 65.5 * unit
meas tran t_last_ck10 when v(ck10p)=v(ck10n) fall=1 from=$&last_search
let capture_ns = 1e9 * t_capture
echo "first capture of slot 0 at $&capture_ns ns"

* settled levels of the ff2 master, mid-way through its transparent phase
let t_settled = t_last_ck10 + 0.25 * unit
meas tran latch_data_emitter_v find v(xff.xf2m.edata) at=$&t_settled
meas tran latch_tail_v find v(xff.xf2m.tail) at=$&t_settled
meas tran latch_outp_v find v(xff.f2p) at=$&t_settled
meas tran latch_outn_v find v(xff.f2n) at=$&t_settled
let output_high = (latch_outp_v + latch_outn_v + abs(latch_outp_v - latch_outn_v)) / 2
let latch_off_data_vce = output_high - latch_data_emitter_v
echo "latch_off_data_vce = $&latch_off_data_vce"

* steps of the transient, to time the Vbc peaks
let last = length(time) - 1
let before_last = last - 1
let step = time[1,last] - time[0,before_last]

* worst junction figures, latch
let latch_vbc_max = -10
let latch_vce_max = -10
let latch_tail_vds_min = 10
foreach e v(xtree.xm10.a1p)-v(xtree.xm10.a2n) v(xtree.xm10.a1n)-v(xtree.xm10.a2p) v(xtree.xm10.a2p)-v(xtree.xm10.a2n) v(xtree.xm10.a2n)-v(xtree.xm10.a2p) v(c1n)-v(xtree.xm10.xa2.edata) v(c1p)-v(xtree.xm10.xa2.ehold) v(xtree.xm10.a2p)-v(vcc_tree) v(xtree.xm10.a2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm10.a2n)-v(xtree.xm10.xa2.edata) v(xtree.xm10.a2p)-v(xtree.xm10.xa2.edata) v(xtree.xm10.a2n)-v(xtree.xm10.xa2.ehold) v(xtree.xm10.a2p)-v(xtree.xm10.xa2.ehold) v(xtree.xm10.xa2.edata)-v(xtree.xm10.xa2.tail) v(xtree.xm10.xa2.ehold)-v(xtree.xm10.xa2.tail) v(vcc_tree)-v(xtree.xm10.a2fp) v(vcc_tree)-v(xtree.xm10.a2fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm10.xa2.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.xm10.b2p)-v(xtree.xm10.b3n) v(xtree.xm10.b2n)-v(xtree.xm10.b3p) v(xtree.xm10.b3p)-v(xtree.xm10.b3n) v(xtree.xm10.b3n)-v(xtree.xm10.b3p) v(c1p)-v(xtree.xm10.xb3.edata) v(c1n)-v(xtree.xm10.xb3.ehold) v(xtree.xm10.b3p)-v(vcc_tree) v(xtree.xm10.b3n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm10.b3n)-v(xtree.xm10.xb3.edata) v(xtree.xm10.b3p)-v(xtree.xm10.xb3.edata) v(xtree.xm10.b3n)-v(xtree.xm10.xb3.ehold) v(xtree.xm10.b3p)-v(xtree.xm10.xb3.ehold) v(xtree.xm10.xb3.edata)-v(xtree.xm10.xb3.tail) v(xtree.xm10.xb3.ehold)-v(xtree.xm10.xb3.tail) v(vcc_tree)-v(xtree.xm10.b3fp) v(vcc_tree)-v(xtree.xm10.b3fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm10.xb3.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.r20p)-v(xtree.xm30.a1n) v(xtree.r20n)-v(xtree.xm30.a1p) v(xtree.xm30.a1p)-v(xtree.xm30.a1n) v(xtree.xm30.a1n)-v(xtree.xm30.a1p) v(c5n)-v(xtree.xm30.xa1.edata) v(c5p)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.a1p)-v(vcc_tree) v(xtree.xm30.a1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.a1n)-v(xtree.xm30.xa1.edata) v(xtree.xm30.a1p)-v(xtree.xm30.xa1.edata) v(xtree.xm30.a1n)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.a1p)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.xa1.edata)-v(xtree.xm30.xa1.tail) v(xtree.xm30.xa1.ehold)-v(xtree.xm30.xa1.tail) v(vcc_tree)-v(xtree.xm30.a1fp) v(vcc_tree)-v(xtree.xm30.a1fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xa1.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.xm30.a1p)-v(xtree.xm30.a2n) v(xtree.xm30.a1n)-v(xtree.xm30.a2p) v(xtree.xm30.a2p)-v(xtree.xm30.a2n) v(xtree.xm30.a2n)-v(xtree.xm30.a2p) v(c5p)-v(xtree.xm30.xa2.edata) v(c5n)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.a2p)-v(vcc_tree) v(xtree.xm30.a2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.a2n)-v(xtree.xm30.xa2.edata) v(xtree.xm30.a2p)-v(xtree.xm30.xa2.edata) v(xtree.xm30.a2n)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.a2p)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.xa2.edata)-v(xtree.xm30.xa2.tail) v(xtree.xm30.xa2.ehold)-v(xtree.xm30.xa2.tail) v(vcc_tree)-v(xtree.xm30.a2fp) v(vcc_tree)-v(xtree.xm30.a2fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xa2.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.r21p)-v(xtree.xm30.b1n) v(xtree.r21n)-v(xtree.xm30.b1p) v(xtree.xm30.b1p)-v(xtree.xm30.b1n) v(xtree.xm30.b1n)-v(xtree.xm30.b1p) v(c5n)-v(xtree.xm30.xb1.edata) v(c5p)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.b1p)-v(vcc_tree) v(xtree.xm30.b1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b1n)-v(xtree.xm30.xb1.edata) v(xtree.xm30.b1p)-v(xtree.xm30.xb1.edata) v(xtree.xm30.b1n)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.b1p)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.xb1.edata)-v(xtree.xm30.xb1.tail) v(xtree.xm30.xb1.ehold)-v(xtree.xm30.xb1.tail) v(vcc_tree)-v(xtree.xm30.b1fp) v(vcc_tree)-v(xtree.xm30.b1fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb1.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.xm30.b1p)-v(xtree.xm30.b2n) v(xtree.xm30.b1n)-v(xtree.xm30.b2p) v(xtree.xm30.b2p)-v(xtree.xm30.b2n) v(xtree.xm30.b2n)-v(xtree.xm30.b2p) v(c5p)-v(xtree.xm30.xb2.edata) v(c5n)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.b2p)-v(vcc_tree) v(xtree.xm30.b2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b2n)-v(xtree.xm30.xb2.edata) v(xtree.xm30.b2p)-v(xtree.xm30.xb2.edata) v(xtree.xm30.b2n)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.b2p)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.xb2.edata)-v(xtree.xm30.xb2.tail) v(xtree.xm30.xb2.ehold)-v(xtree.xm30.xb2.tail) v(vcc_tree)-v(xtree.xm30.b2fp) v(vcc_tree)-v(xtree.xm30.b2fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb2.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xtree.xm30.b2p)-v(xtree.xm30.b3n) v(xtree.xm30.b2n)-v(xtree.xm30.b3p) v(xtree.xm30.b3p)-v(xtree.xm30.b3n) v(xtree.xm30.b3n)-v(xtree.xm30.b3p) v(c5n)-v(xtree.xm30.xb3.edata) v(c5p)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.b3p)-v(vcc_tree) v(xtree.xm30.b3n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b3n)-v(xtree.xm30.xb3.edata) v(xtree.xm30.b3p)-v(xtree.xm30.xb3.edata) v(xtree.xm30.b3n)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.b3p)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.xb3.edata)-v(xtree.xm30.xb3.tail) v(xtree.xm30.xb3.ehold)-v(xtree.xm30.xb3.tail) v(vcc_tree)-v(xtree.xm30.b3fp) v(vcc_tree)-v(xtree.xm30.b3fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb3.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(q1p)-v(xff.f2n) v(q1n)-v(xff.f2p) v(xff.f2p)-v(xff.f2n) v(xff.f2n)-v(xff.f2p) v(ck10n)-v(xff.xf2m.edata) v(ck10p)-v(xff.xf2m.ehold) v(xff.f2p)-v(vcc_chain) v(xff.f2n)-v(vcc_chain)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xff.f2n)-v(xff.xf2m.edata) v(xff.f2p)-v(xff.xf2m.edata) v(xff.f2n)-v(xff.xf2m.ehold) v(xff.f2p)-v(xff.xf2m.ehold) v(xff.xf2m.edata)-v(xff.xf2m.tail) v(xff.xf2m.ehold)-v(xff.xf2m.tail) v(vcc_chain)-v(xff.f2fp) v(vcc_chain)-v(xff.f2fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xff.xf2m.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
foreach e v(xff.f2p)-v(q2n) v(xff.f2n)-v(q2p) v(q2p)-v(q2n) v(q2n)-v(q2p) v(ck10p)-v(xff.xf2s.edata) v(ck10n)-v(xff.xf2s.ehold) v(q2p)-v(vcc_chain) v(q2n)-v(vcc_chain)
  let worst = vecmax($e)
  if worst > latch_vbc_max
    let latch_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "latch Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(q2n)-v(xff.xf2s.edata) v(q2p)-v(xff.xf2s.edata) v(q2n)-v(xff.xf2s.ehold) v(q2p)-v(xff.xf2s.ehold) v(xff.xf2s.edata)-v(xff.xf2s.tail) v(xff.xf2s.ehold)-v(xff.xf2s.tail) v(vcc_chain)-v(xff.q2fp) v(vcc_chain)-v(xff.q2fn)
  let worst = vecmax($e)
  if worst > latch_vce_max
    let latch_vce_max = worst
  end
end
let worst = vecmin(v(xff.xf2s.tail))
if worst < latch_tail_vds_min
  let latch_tail_vds_min = worst
end
echo "latch_vbc_max = $&latch_vbc_max"
echo "latch_vce_max = $&latch_vce_max"
echo "latch_tail_vds_min = $&latch_tail_vds_min"

* worst junction figures, sel
let sel_vbc_max = -10
let sel_vce_max = -10
let sel_tail_vds_min = 10
foreach e v(xtree.xm10.a2p)-v(xtree.r10n) v(xtree.xm10.a2n)-v(xtree.r10p) v(xtree.xm10.b3p)-v(xtree.r10n) v(xtree.xm10.b3n)-v(xtree.r10p) v(c1p)-v(xtree.xm10.xsel.ea) v(c1n)-v(xtree.xm10.xsel.eb) v(xtree.r10p)-v(vcc_tree) v(xtree.r10n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > sel_vbc_max
    let sel_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "sel Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.r10n)-v(xtree.xm10.xsel.ea) v(xtree.r10p)-v(xtree.xm10.xsel.ea) v(xtree.r10n)-v(xtree.xm10.xsel.eb) v(xtree.r10p)-v(xtree.xm10.xsel.eb) v(xtree.xm10.xsel.ea)-v(xtree.xm10.xsel.tail) v(xtree.xm10.xsel.eb)-v(xtree.xm10.xsel.tail) v(vcc_tree)-v(xtree.xm10.yfp) v(vcc_tree)-v(xtree.xm10.yfn)
  let worst = vecmax($e)
  if worst > sel_vce_max
    let sel_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm10.xsel.tail))
if worst < sel_tail_vds_min
  let sel_tail_vds_min = worst
end
foreach e v(xtree.xm20.a2p)-v(xtree.r20n) v(xtree.xm20.a2n)-v(xtree.r20p) v(xtree.xm20.b3p)-v(xtree.r20n) v(xtree.xm20.b3n)-v(xtree.r20p) v(c2p)-v(xtree.xm20.xsel.ea) v(c2n)-v(xtree.xm20.xsel.eb) v(xtree.r20p)-v(vcc_tree) v(xtree.r20n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > sel_vbc_max
    let sel_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "sel Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.r20n)-v(xtree.xm20.xsel.ea) v(xtree.r20p)-v(xtree.xm20.xsel.ea) v(xtree.r20n)-v(xtree.xm20.xsel.eb) v(xtree.r20p)-v(xtree.xm20.xsel.eb) v(xtree.xm20.xsel.ea)-v(xtree.xm20.xsel.tail) v(xtree.xm20.xsel.eb)-v(xtree.xm20.xsel.tail) v(vcc_tree)-v(xtree.xm20.yfp) v(vcc_tree)-v(xtree.xm20.yfn)
  let worst = vecmax($e)
  if worst > sel_vce_max
    let sel_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xsel.tail))
if worst < sel_tail_vds_min
  let sel_tail_vds_min = worst
end
foreach e v(xtree.xm30.a2p)-v(yn) v(xtree.xm30.a2n)-v(yp) v(xtree.xm30.b3p)-v(yn) v(xtree.xm30.b3n)-v(yp) v(c5n)-v(xtree.xm30.xsel.ea) v(c5p)-v(xtree.xm30.xsel.eb) v(yp)-v(vcc_tree) v(yn)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > sel_vbc_max
    let sel_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "sel Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(yn)-v(xtree.xm30.xsel.ea) v(yp)-v(xtree.xm30.xsel.ea) v(yn)-v(xtree.xm30.xsel.eb) v(yp)-v(xtree.xm30.xsel.eb) v(xtree.xm30.xsel.ea)-v(xtree.xm30.xsel.tail) v(xtree.xm30.xsel.eb)-v(xtree.xm30.xsel.tail) v(vcc_tree)-v(xtree.xm30.yfp) v(vcc_tree)-v(xtree.xm30.yfn)
  let worst = vecmax($e)
  if worst > sel_vce_max
    let sel_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xsel.tail))
if worst < sel_tail_vds_min
  let sel_tail_vds_min = worst
end
echo "sel_vbc_max = $&sel_vbc_max"
echo "sel_vce_max = $&sel_vce_max"
echo "sel_tail_vds_min = $&sel_tail_vds_min"

* worst junction figures, mux2
let mux2_vbc_max = -10
let mux2_vce_max = -10
let mux2_tail_vds_min = 10
foreach e v(xtree.r10p)-v(xtree.xm20.a1n) v(xtree.r10n)-v(xtree.xm20.a1p) v(xtree.xm20.a1p)-v(xtree.xm20.a1n) v(xtree.xm20.a1n)-v(xtree.xm20.a1p) v(c2p)-v(xtree.xm20.xa1.edata) v(c2n)-v(xtree.xm20.xa1.ehold) v(xtree.xm20.a1p)-v(vcc_tree) v(xtree.xm20.a1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm20.a1n)-v(xtree.xm20.xa1.edata) v(xtree.xm20.a1p)-v(xtree.xm20.xa1.edata) v(xtree.xm20.a1n)-v(xtree.xm20.xa1.ehold) v(xtree.xm20.a1p)-v(xtree.xm20.xa1.ehold) v(xtree.xm20.xa1.edata)-v(xtree.xm20.xa1.tail) v(xtree.xm20.xa1.ehold)-v(xtree.xm20.xa1.tail) v(vcc_tree)-v(xtree.xm20.a1fp) v(vcc_tree)-v(xtree.xm20.a1fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xa1.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm20.a1p)-v(xtree.xm20.a2n) v(xtree.xm20.a1n)-v(xtree.xm20.a2p) v(xtree.xm20.a2p)-v(xtree.xm20.a2n) v(xtree.xm20.a2n)-v(xtree.xm20.a2p) v(c2n)-v(xtree.xm20.xa2.edata) v(c2p)-v(xtree.xm20.xa2.ehold) v(xtree.xm20.a2p)-v(vcc_tree) v(xtree.xm20.a2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm20.a2n)-v(xtree.xm20.xa2.edata) v(xtree.xm20.a2p)-v(xtree.xm20.xa2.edata) v(xtree.xm20.a2n)-v(xtree.xm20.xa2.ehold) v(xtree.xm20.a2p)-v(xtree.xm20.xa2.ehold) v(xtree.xm20.xa2.edata)-v(xtree.xm20.xa2.tail) v(xtree.xm20.xa2.ehold)-v(xtree.xm20.xa2.tail) v(vcc_tree)-v(xtree.xm20.a2fp) v(vcc_tree)-v(xtree.xm20.a2fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xa2.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.r11p)-v(xtree.xm20.b1n) v(xtree.r11n)-v(xtree.xm20.b1p) v(xtree.xm20.b1p)-v(xtree.xm20.b1n) v(xtree.xm20.b1n)-v(xtree.xm20.b1p) v(c2p)-v(xtree.xm20.xb1.edata) v(c2n)-v(xtree.xm20.xb1.ehold) v(xtree.xm20.b1p)-v(vcc_tree) v(xtree.xm20.b1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm20.b1n)-v(xtree.xm20.xb1.edata) v(xtree.xm20.b1p)-v(xtree.xm20.xb1.edata) v(xtree.xm20.b1n)-v(xtree.xm20.xb1.ehold) v(xtree.xm20.b1p)-v(xtree.xm20.xb1.ehold) v(xtree.xm20.xb1.edata)-v(xtree.xm20.xb1.tail) v(xtree.xm20.xb1.ehold)-v(xtree.xm20.xb1.tail) v(vcc_tree)-v(xtree.xm20.b1fp) v(vcc_tree)-v(xtree.xm20.b1fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xb1.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm20.b1p)-v(xtree.xm20.b2n) v(xtree.xm20.b1n)-v(xtree.xm20.b2p) v(xtree.xm20.b2p)-v(xtree.xm20.b2n) v(xtree.xm20.b2n)-v(xtree.xm20.b2p) v(c2n)-v(xtree.xm20.xb2.edata) v(c2p)-v(xtree.xm20.xb2.ehold) v(xtree.xm20.b2p)-v(vcc_tree) v(xtree.xm20.b2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm20.b2n)-v(xtree.xm20.xb2.edata) v(xtree.xm20.b2p)-v(xtree.xm20.xb2.edata) v(xtree.xm20.b2n)-v(xtree.xm20.xb2.ehold) v(xtree.xm20.b2p)-v(xtree.xm20.xb2.ehold) v(xtree.xm20.xb2.edata)-v(xtree.xm20.xb2.tail) v(xtree.xm20.xb2.ehold)-v(xtree.xm20.xb2.tail) v(vcc_tree)-v(xtree.xm20.b2fp) v(vcc_tree)-v(xtree.xm20.b2fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xb2.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm20.b2p)-v(xtree.xm20.b3n) v(xtree.xm20.b2n)-v(xtree.xm20.b3p) v(xtree.xm20.b3p)-v(xtree.xm20.b3n) v(xtree.xm20.b3n)-v(xtree.xm20.b3p) v(c2p)-v(xtree.xm20.xb3.edata) v(c2n)-v(xtree.xm20.xb3.ehold) v(xtree.xm20.b3p)-v(vcc_tree) v(xtree.xm20.b3n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm20.b3n)-v(xtree.xm20.xb3.edata) v(xtree.xm20.b3p)-v(xtree.xm20.xb3.edata) v(xtree.xm20.b3n)-v(xtree.xm20.xb3.ehold) v(xtree.xm20.b3p)-v(xtree.xm20.xb3.ehold) v(xtree.xm20.xb3.edata)-v(xtree.xm20.xb3.tail) v(xtree.xm20.xb3.ehold)-v(xtree.xm20.xb3.tail) v(vcc_tree)-v(xtree.xm20.b3fp) v(vcc_tree)-v(xtree.xm20.b3fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xb3.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm20.a2p)-v(xtree.r20n) v(xtree.xm20.a2n)-v(xtree.r20p) v(xtree.xm20.b3p)-v(xtree.r20n) v(xtree.xm20.b3n)-v(xtree.r20p) v(c2p)-v(xtree.xm20.xsel.ea) v(c2n)-v(xtree.xm20.xsel.eb) v(xtree.r20p)-v(vcc_tree) v(xtree.r20n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.r20n)-v(xtree.xm20.xsel.ea) v(xtree.r20p)-v(xtree.xm20.xsel.ea) v(xtree.r20n)-v(xtree.xm20.xsel.eb) v(xtree.r20p)-v(xtree.xm20.xsel.eb) v(xtree.xm20.xsel.ea)-v(xtree.xm20.xsel.tail) v(xtree.xm20.xsel.eb)-v(xtree.xm20.xsel.tail) v(vcc_tree)-v(xtree.xm20.yfp) v(vcc_tree)-v(xtree.xm20.yfn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm20.xsel.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.r20p)-v(xtree.xm30.a1n) v(xtree.r20n)-v(xtree.xm30.a1p) v(xtree.xm30.a1p)-v(xtree.xm30.a1n) v(xtree.xm30.a1n)-v(xtree.xm30.a1p) v(c5n)-v(xtree.xm30.xa1.edata) v(c5p)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.a1p)-v(vcc_tree) v(xtree.xm30.a1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.a1n)-v(xtree.xm30.xa1.edata) v(xtree.xm30.a1p)-v(xtree.xm30.xa1.edata) v(xtree.xm30.a1n)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.a1p)-v(xtree.xm30.xa1.ehold) v(xtree.xm30.xa1.edata)-v(xtree.xm30.xa1.tail) v(xtree.xm30.xa1.ehold)-v(xtree.xm30.xa1.tail) v(vcc_tree)-v(xtree.xm30.a1fp) v(vcc_tree)-v(xtree.xm30.a1fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xa1.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm30.a1p)-v(xtree.xm30.a2n) v(xtree.xm30.a1n)-v(xtree.xm30.a2p) v(xtree.xm30.a2p)-v(xtree.xm30.a2n) v(xtree.xm30.a2n)-v(xtree.xm30.a2p) v(c5p)-v(xtree.xm30.xa2.edata) v(c5n)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.a2p)-v(vcc_tree) v(xtree.xm30.a2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.a2n)-v(xtree.xm30.xa2.edata) v(xtree.xm30.a2p)-v(xtree.xm30.xa2.edata) v(xtree.xm30.a2n)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.a2p)-v(xtree.xm30.xa2.ehold) v(xtree.xm30.xa2.edata)-v(xtree.xm30.xa2.tail) v(xtree.xm30.xa2.ehold)-v(xtree.xm30.xa2.tail) v(vcc_tree)-v(xtree.xm30.a2fp) v(vcc_tree)-v(xtree.xm30.a2fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xa2.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.r21p)-v(xtree.xm30.b1n) v(xtree.r21n)-v(xtree.xm30.b1p) v(xtree.xm30.b1p)-v(xtree.xm30.b1n) v(xtree.xm30.b1n)-v(xtree.xm30.b1p) v(c5n)-v(xtree.xm30.xb1.edata) v(c5p)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.b1p)-v(vcc_tree) v(xtree.xm30.b1n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b1n)-v(xtree.xm30.xb1.edata) v(xtree.xm30.b1p)-v(xtree.xm30.xb1.edata) v(xtree.xm30.b1n)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.b1p)-v(xtree.xm30.xb1.ehold) v(xtree.xm30.xb1.edata)-v(xtree.xm30.xb1.tail) v(xtree.xm30.xb1.ehold)-v(xtree.xm30.xb1.tail) v(vcc_tree)-v(xtree.xm30.b1fp) v(vcc_tree)-v(xtree.xm30.b1fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb1.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm30.b1p)-v(xtree.xm30.b2n) v(xtree.xm30.b1n)-v(xtree.xm30.b2p) v(xtree.xm30.b2p)-v(xtree.xm30.b2n) v(xtree.xm30.b2n)-v(xtree.xm30.b2p) v(c5p)-v(xtree.xm30.xb2.edata) v(c5n)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.b2p)-v(vcc_tree) v(xtree.xm30.b2n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b2n)-v(xtree.xm30.xb2.edata) v(xtree.xm30.b2p)-v(xtree.xm30.xb2.edata) v(xtree.xm30.b2n)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.b2p)-v(xtree.xm30.xb2.ehold) v(xtree.xm30.xb2.edata)-v(xtree.xm30.xb2.tail) v(xtree.xm30.xb2.ehold)-v(xtree.xm30.xb2.tail) v(vcc_tree)-v(xtree.xm30.b2fp) v(vcc_tree)-v(xtree.xm30.b2fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb2.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm30.b2p)-v(xtree.xm30.b3n) v(xtree.xm30.b2n)-v(xtree.xm30.b3p) v(xtree.xm30.b3p)-v(xtree.xm30.b3n) v(xtree.xm30.b3n)-v(xtree.xm30.b3p) v(c5n)-v(xtree.xm30.xb3.edata) v(c5p)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.b3p)-v(vcc_tree) v(xtree.xm30.b3n)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(xtree.xm30.b3n)-v(xtree.xm30.xb3.edata) v(xtree.xm30.b3p)-v(xtree.xm30.xb3.edata) v(xtree.xm30.b3n)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.b3p)-v(xtree.xm30.xb3.ehold) v(xtree.xm30.xb3.edata)-v(xtree.xm30.xb3.tail) v(xtree.xm30.xb3.ehold)-v(xtree.xm30.xb3.tail) v(vcc_tree)-v(xtree.xm30.b3fp) v(vcc_tree)-v(xtree.xm30.b3fn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xb3.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
foreach e v(xtree.xm30.a2p)-v(yn) v(xtree.xm30.a2n)-v(yp) v(xtree.xm30.b3p)-v(yn) v(xtree.xm30.b3n)-v(yp) v(c5n)-v(xtree.xm30.xsel.ea) v(c5p)-v(xtree.xm30.xsel.eb) v(yp)-v(vcc_tree) v(yn)-v(vcc_tree)
  let worst = vecmax($e)
  if worst > mux2_vbc_max
    let mux2_vbc_max = worst
  end
  if worst > 0.3
    let over = ($e) gt 0.3
    let peak_ns = 1e9 * vecmax(time * (($e) ge worst))
    let peak_phase_ps = 1e12 * (peak_ns * 1e-9 - t_ck5) - 2e12 * unit * floor((peak_ns * 1e-9 - t_ck5) / (2 * unit))
    let peaks = mean(over[1,last] gt over[0,before_last]) * last
    let over_ps = 1e12 * mean(step * (over[1,last] + over[0,before_last]) / 2) * last
    echo "mux2 Vbc over 0.3 V: $e peaks at $&worst V at $&peak_ns ns, $&peak_phase_ps ps after a rising c5 edge, $&peaks times, $&over_ps ps in all"
  end
end
foreach e v(yn)-v(xtree.xm30.xsel.ea) v(yp)-v(xtree.xm30.xsel.ea) v(yn)-v(xtree.xm30.xsel.eb) v(yp)-v(xtree.xm30.xsel.eb) v(xtree.xm30.xsel.ea)-v(xtree.xm30.xsel.tail) v(xtree.xm30.xsel.eb)-v(xtree.xm30.xsel.tail) v(vcc_tree)-v(xtree.xm30.yfp) v(vcc_tree)-v(xtree.xm30.yfn)
  let worst = vecmax($e)
  if worst > mux2_vce_max
    let mux2_vce_max = worst
  end
end
let worst = vecmin(v(xtree.xm30.xsel.tail))
if worst < mux2_tail_vds_min
  let mux2_tail_vds_min = worst
end
echo "mux2_vbc_max = $&mux2_vbc_max"
echo "mux2_vce_max = $&mux2_vce_max"
echo "mux2_tail_vds_min = $&mux2_tail_vds_min"

* sample each tap 60 ps after every ck10 rising edge, on the 2 ps grid
let first_sample_index = floor((t_first_ck10 + 0.6 * unit) / 2p + 0.5)
let unit_samples = floor(unit / 2p + 0.5)
let capture_to_ck10_ps = 1e12 * (t_first_ck10 - t_capture)
set tran_plot = $curplot
linearize v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n) v(q4p) v(q4n) v(q5p) v(q5n)
let first_sample = {$tran_plot}.first_sample_index
let stride = {$tran_plot}.unit_samples
let q1 = v(q1p) - v(q1n)
let q2 = v(q2p) - v(q2n)
let q3 = v(q3p) - v(q3n)
let q4 = v(q4p) - v(q4n)
let q5 = v(q5p) - v(q5n)
let samples = length(q1)
compose expected values 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0
let bits = 32

* find the ck10 edge at which ff1 takes serial bit 0
let tree_errors = bits
let best_offset = -1
let offset = 0
while offset < 17
  let errors = 0
  let n = 0
  while n < bits
    let index = first_sample + stride * (offset + n)
    if index < samples
      let got = q1[index] gt 0
      if abs(got - expected[n]) > 0.5
        let errors = errors + 1
      end
    else
      let errors = errors + 1
    end
    let n = n + 1
  end
  if errors < tree_errors
    let tree_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
let tree_latency_ps = {$tran_plot}.capture_to_ck10_ps + 1e12 * unit * best_offset
echo "tree_bits = $&bits"
echo "tree_errors = $&tree_errors"
echo "tree_latency_ps = $&tree_latency_ps"

* check that each later tap repeats q1 one bit later
let chain_errors = 0
let n = 0
while n < bits
  let index = first_sample + stride * (best_offset + n + 1)
  if index < samples
    let got = q2[index] gt 0
  else
    let got = -1
  end
  if abs(got - expected[n]) > 0.5
    let chain_errors = chain_errors + 1
  end
  let index = first_sample + stride * (best_offset + n + 2)
  if index < samples
    let got = q3[index] gt 0
  else
    let got = -1
  end
  if abs(got - expected[n]) > 0.5
    let chain_errors = chain_errors + 1
  end
  let index = first_sample + stride * (best_offset + n + 3)
  if index < samples
    let got = q4[index] gt 0
  else
    let got = -1
  end
  if abs(got - expected[n]) > 0.5
    let chain_errors = chain_errors + 1
  end
  let index = first_sample + stride * (best_offset + n + 4)
  if index < samples
    let got = q5[index] gt 0
  else
    let got = -1
  end
  if abs(got - expected[n]) > 0.5
    let chain_errors = chain_errors + 1
  end
  let n = n + 1
end
echo "chain_errors = $&chain_errors"

* report the analysis time
rusage time
.endc

.end

Leodub clock path: clk_in, div_chain and lvl_down from the bit-rate clock
.include $ROOT/build/rate.spice
.include $ROOT/spice/div_chain.spice

* Clock pair of a cml_latch or cml_sel as its clock line sees it, 1 mA per m.
* An always-on cascode holds the collectors one Vbe under vcc, as the data pair does in a latch.
.subckt clock_load ckp ckn vcc vss vbn
xq1 track ckp tail vss npn13G2 Nx=1 m=1
xq2 hold ckn tail vss npn13G2 Nx=1 m=1
xq3 loadp vcc track vss npn13G2 Nx=1 m=1
xq4 loadn vcc hold vss npn13G2 Nx=1 m=1
xr1 vcc loadp vss rppd w=1e-6 l=0.8e-6 m=1 b=0
xr2 vcc loadn vss rppd w=1e-6 l=0.8e-6 m=1 b=0
xm1 tail vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=10 m=1
.ends clock_load

* supplies, one per block so that each current can be read
vclk vcc_clk 0 {vcc}
vdiv vcc_div 0 {vcc}
vlvl vcc_lvl 0 {vcc}
vload vcc_load 0 {vcc}
vddd vdd_div 0 {vdd}
vddl625 vdd_lvl625 0 {vdd}
vddl312 vdd_lvl312 0 {vdd}
vddl156 vdd_lvl156 0 {vdd}
vddb vdd 0 {vdd}

* vbn from the bias cell, as in the lane
iref vdd biasref 100u
xbias biasref vbn vcc_div vdd 0 bias

* sine clock at the bit rate, 0.8 Vppd open circuit, 50 ohm per side, DC-coupled at clk_in's own
* common mode (0.744 vcc), as the lane's bench clock
vsrcp srcp 0 sin({0.744*vcc} 0.2 {bit_rate} 0 0 -45)
vsrcn srcn 0 sin({0.744*vcc} 0.2 {bit_rate} 0 0 135)
rsrcp srcp ckinp 50
rsrcn srcn ckinn 50

* Release the reset at 1 ns whatever the bit rate. Its edges and the hold and window times
* tied to it below stay literal.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_src rst 100

xclk ckinp ckinn ck_ffp ck_ffn ck_divp ck_divn vcc_clk 0 vbn clk_in
xchain ck_divp ck_divn rst c5p c5n c2p c2n c1p c1n c1qp c1qn c625p c625n c312p c312n c156p c156n vcc_div vdd_div 0 vbn div_chain
x625 c625p c625n o625 vcc_lvl vdd_lvl625 0 vbn lvl_down
x312 c312p c312n o312 vcc_lvl vdd_lvl312 0 vbn lvl_down
x156 c156p c156n o156 vcc_lvl vdd_lvl156 0 vbn lvl_down

* Lane users: ten flip-flop latches at m=4 on ck10, and four latch clock
* pairs plus a selector for each mux2 (one at m=4, two at m=2, four at m=1).
xff ck_ffp ck_ffn vcc_load 0 vbn clock_load m=40
xmux5 c5p c5n vcc_load 0 vbn clock_load m=20
xmux2g5 c2p c2n vcc_load 0 vbn clock_load m=20
xmux1g25 c1p c1n vcc_load 0 vbn clock_load m=20

* Whole load of each lvl_down output, as leodub/clocks.py builds it: sg13g2_dfrbp_1 CLK 3.02 fF,
* cmos_mux2 ck 25.15 fF, root buffer sg13g2_buf_16 A 18.41 fF, input buffer sg13g2_buf_1 A 2.45 fF,
* wire 0.2 fF/um.
* ck625: 8 latch-muxes 201.2 fF + 250 um of wire 50 fF = 251.2 fF
* ck312: 32 flip-flops 96.64 fF + 16 latch-muxes 402.4 fF + root buffer 18.41 fF + 600 um 120 fF = 637.45 fF
* ck156: input buffer 2.45 fF + 250 um of wire 50 fF = 52.45 fF
cl625 o625 0 251.2f
cl312 o312 0 637.45f
cl156 o156 0 52.45f

.control
set num_threads=1

* Find the operating point by a pseudo-transient, because Newton iteration, gmin and source
* stepping fail with the reset flip-flop's latches in the deck. No one step served every corner:
* 100 ps steps failed at fast and cold, and 200 ps steps at slow (105 C). benches/hand_deck.py puts
* each of its tries here in turn, the one for the corner's temperature first.
OPERATING_POINT

* Cap the step at 2 ps above 0 C, not the 1 ps that tran's own step sets. At tt and slow this took
* 40 % or more off the run and moved the worst Vbc by at most 1.2 mV, but at fast it moved the
* dividers' Vbc by 1.9 mV of the row's 8 mV margin, so fast and cold (-20 C) keep 1 ps.
* Pass the stop and averaging times as text in ns, because a time in seconds given by $& keeps
* six digits and can end an average one step short of the run's last point.
let stop_ns = 140 * unit * 1e9
set stop_time = "$&stop_ns"
if $temp gt 0
  tran 1p {$stop_time}n 0 2p
else
  tran 1p {$stop_time}n
end
echo "transient done, measuring"

* reset release and the ck10 edge that follows it
meas tran t_release when v(rst)={vdd/2} fall=1
meas tran t_ck10 when v(ck_divp)=v(ck_divn) rise=1 from=$&t_release
meas tran t_ck5 when v(c5p)=v(c5n) rise=1 from=$&t_release
meas tran t_ck2g5 when v(c2p)=v(c2n) rise=1 from=$&t_release
meas tran t_ck1g25 when v(c1p)=v(c1n) rise=1 from=$&t_release
meas tran t_ck625 when v(c625p)=v(c625n) rise=1 from=$&t_release
meas tran t_ck312 when v(c312p)=v(c312n) rise=1 from=$&t_release
meas tran t_ck156 when v(c156p)=v(c156n) rise=1 from=$&t_release
let release_ck1g25_ps = (t_ck1g25 - t_ck10) * 1e12
let release_ck625_ps = (t_ck625 - t_ck10) * 1e12
echo "release_ck1g25_ps = $&release_ck1g25_ps"
echo "release_ck625_ps = $&release_ck625_ps"

* write the release waveforms from 0.8 to 3 ns for the release_edge post script
* The window is copied into a plot of its own because wrdata pairs every vector with its plot's
* whole time scale.
let window_first = length(time) - mean(time ge 0.8n) * length(time)
let window_last = mean(time le 3n) * length(time) - 1
let window_time = time[window_first,window_last]
let window_rst = v(rst)[window_first,window_last]
let window_vdd = v(vdd)[window_first,window_last]
let window_ck_divp = v(ck_divp)[window_first,window_last]
let window_ck_divn = v(ck_divn)[window_first,window_last]
let window_rstp = v(xchain.rstp)[window_first,window_last]
let window_rstn = v(xchain.rstn)[window_first,window_last]
let window_c5p = v(c5p)[window_first,window_last]
let window_c5n = v(c5n)[window_first,window_last]
set tran_plot = $curplot
setplot new
let time = {$tran_plot}.window_time
let rst = {$tran_plot}.window_rst
let vdd = {$tran_plot}.window_vdd
let ck_divp = {$tran_plot}.window_ck_divp
let ck_divn = {$tran_plot}.window_ck_divn
let rstp = {$tran_plot}.window_rstp
let rstn = {$tran_plot}.window_rstn
let c5p = {$tran_plot}.window_c5p
let c5n = {$tran_plot}.window_c5n
setscale time
set wr_singlescale
set wr_vecnames
wrdata release_edge.dat rst vdd ck_divp ck_divn rstp rstn c5p c5n
setplot $tran_plot

* delays from the ck10 edge that started the dividers
let start_search = t_ck5 - unit
meas tran t_start when v(ck_divp)=v(ck_divn) rise=1 from=$&start_search
let delay_ck5_ps = (t_ck5 - t_start) * 1e12
let delay_ck2g5_ps = (t_ck2g5 - t_start) * 1e12
let delay_ck1g25_ps = (t_ck1g25 - t_start) * 1e12
let delay_ck625_ps = (t_ck625 - t_start) * 1e12
let delay_ck312_ps = (t_ck312 - t_start) * 1e12
let delay_ck156_ps = (t_ck156 - t_start) * 1e12
echo "delay_ck5_ps = $&delay_ck5_ps"
echo "delay_ck2g5_ps = $&delay_ck2g5_ps"
echo "delay_ck1g25_ps = $&delay_ck1g25_ps"
echo "delay_ck625_ps = $&delay_ck625_ps"
echo "delay_ck312_ps = $&delay_ck312_ps"
echo "delay_ck156_ps = $&delay_ck156_ps"

* divider periods, averaged after start-up
meas tran p5a when v(c5p)=v(c5n) rise=10
meas tran p5b when v(c5p)=v(c5n) rise=40
meas tran p2a when v(c2p)=v(c2n) rise=5
meas tran p2b when v(c2p)=v(c2n) rise=20
meas tran p1a when v(c1p)=v(c1n) rise=3
meas tran p1b when v(c1p)=v(c1n) rise=12
meas tran p625a when v(c625p)=v(c625n) rise=2
meas tran p625b when v(c625p)=v(c625n) rise=7
meas tran p312a when v(c312p)=v(c312n) rise=2
meas tran p312b when v(c312p)=v(c312n) rise=4
meas tran p156a when v(c156p)=v(c156n) fall=1
meas tran p156b when v(c156p)=v(c156n) fall=2
let ck5_period_ps = (p5b - p5a) / 30 * 1e12
let ck2g5_period_ps = (p2b - p2a) / 15 * 1e12
let ck1g25_period_ps = (p1b - p1a) / 9 * 1e12
let ck625_period_ns = (p625b - p625a) / 5 * 1e9
let ck312_period_ns = (p312b - p312a) / 2 * 1e9
let ck156_period_ns = (p156b - p156a) * 1e9
echo "ck5_period_ps = $&ck5_period_ps"
echo "ck2g5_period_ps = $&ck2g5_period_ps"
echo "ck1g25_period_ps = $&ck1g25_period_ps"
echo "ck625_period_ns = $&ck625_period_ns"
echo "ck312_period_ns = $&ck312_period_ns"
echo "ck156_period_ns = $&ck156_period_ns"

* outputs held during reset
meas tran hold5p find v(c5p) at=0.9n
meas tran hold5n find v(c5n) at=0.9n
meas tran hold156p find v(c156p) at=0.9n
meas tran hold156n find v(c156n) at=0.9n
let reset_ck5_mv = (hold5p - hold5n) * 1e3
let reset_ck156_mv = (hold156p - hold156n) * 1e3
echo "reset_ck5_mv = $&reset_ck5_mv"
echo "reset_ck156_mv = $&reset_ck156_mv"

* lvl_down duty cycles, high time over the full period
meas tran r625 when v(o625)={vdd/2} rise=4
meas tran f625 when v(o625)={vdd/2} fall=4
meas tran g625 when v(o625)={vdd/2} fall=3
meas tran r312 when v(o312)={vdd/2} rise=3
meas tran f312 when v(o312)={vdd/2} fall=3
meas tran g312 when v(o312)={vdd/2} fall=2
meas tran r156 when v(o156)={vdd/2} rise=2
meas tran f156 when v(o156)={vdd/2} fall=2
meas tran g156 when v(o156)={vdd/2} fall=1
let duty_625_pct = 100 * (f625 - r625) / (f625 - g625)
let duty_312_pct = 100 * (f312 - r312) / (f312 - g312)
let duty_156_pct = 100 * (f156 - r156) / (f156 - g156)
echo "duty_625_pct = $&duty_625_pct"
echo "duty_312_pct = $&duty_312_pct"
echo "duty_156_pct = $&duty_156_pct"

* lvl_down delay from its CML input to its loaded output, rising edges
meas tran c625 when v(c625p)=v(c625n) rise=4
meas tran c312 when v(c312p)=v(c312n) rise=3
meas tran c156 when v(c156p)=v(c156n) rise=2
let lvl_delay_ps = (r625 - c625) * 1e12
let lvl_delay_312_ps = (r312 - c312) * 1e12
let lvl_delay_156_ps = (r156 - c156) * 1e12
let ck156_after_ck312_ps = (r156 - r312) * 1e12
echo "lvl_delay_ps = $&lvl_delay_ps"
echo "lvl_delay_312_ps = $&lvl_delay_312_ps"
echo "lvl_delay_156_ps = $&lvl_delay_156_ps"
echo "ck156_after_ck312_ps = $&ck156_after_ck312_ps"

* skew between the two ck10 outputs
meas tran s_div when v(ck_divp)=v(ck_divn) rise=60
meas tran s_ff when v(ck_ffp)=v(ck_ffn) rise=60
let ck_skew_ps = (s_ff - s_div) * 1e12
echo "ck_skew_ps = $&ck_skew_ps"

* supply currents from 20 ck10 periods to the end
let average_from_ns = 20 * unit * 1e9
set average_from = "$&average_from_ns"
meas tran i_clk avg i(vclk) from={$average_from}n to={$stop_time}n
meas tran i_div avg i(vdiv) from={$average_from}n to={$stop_time}n
meas tran i_lvl avg i(vlvl) from={$average_from}n to={$stop_time}n
meas tran i_lvl_vdd625 avg i(vddl625) from={$average_from}n to={$stop_time}n
meas tran i_lvl_vdd312 avg i(vddl312) from={$average_from}n to={$stop_time}n
meas tran i_lvl_vdd156 avg i(vddl156) from={$average_from}n to={$stop_time}n
let clk_in_ma = -i_clk * 1e3
let div_chain_ma = -i_div * 1e3
let lvl_down_vcc_ma = -i_lvl / 3 * 1e3
let lvl_down_vdd_625_ma = -i_lvl_vdd625 * 1e3
let lvl_down_vdd_312_ma = -i_lvl_vdd312 * 1e3
let lvl_down_vdd_156_ma = -i_lvl_vdd156 * 1e3
echo "clk_in_ma = $&clk_in_ma"
echo "div_chain_ma = $&div_chain_ma"
echo "lvl_down_vcc_ma = $&lvl_down_vcc_ma"
echo "lvl_down_vdd_625_ma = $&lvl_down_vdd_625_ma"
echo "lvl_down_vdd_312_ma = $&lvl_down_vdd_312_ma"
echo "lvl_down_vdd_156_ma = $&lvl_down_vdd_156_ma"

* worst junction voltages and tail headroom of the dividers
set stages = ( xchain.xd5 xchain.xd2g5 xchain.xd1g25 xchain.xd625 xchain.xd312 xchain.xd156 )
set clkp = ( ck_divp c5p c2p c1p c625p c312p )
set clkn = ( ck_divn c5n c2n c1n c625n c312n )
set outp = ( xchain.q5p xchain.q2p xchain.q1p xchain.q625p xchain.q312p xchain.q156p )
set outn = ( xchain.q5n xchain.q2n xchain.q1n xchain.q625n xchain.q312n xchain.q156n )
set mastp = ( xchain.m5p xchain.m2p xchain.m1p xchain.m625p xchain.m312p xchain.m156p )
set mastn = ( xchain.m5n xchain.m2n xchain.m1n xchain.m625n xchain.m312n xchain.m156n )
set follp = ( c5p c2p c1p c625p c312p c156p )
set folln = ( c5n c2n c1n c625n c312n c156n )
let div_vbc_max = -10
let div_vce_max = 0
let div_tail_vds_min = 10
let div_tail_vds_max = 0
let k = 1
repeat 6
  set cp = $clkp[$&k]
  set cn = $clkn[$&k]
  set qp = $outp[$&k]
  set qn = $outn[$&k]
  set mp = $mastp[$&k]
  set mn = $mastn[$&k]
  set fp = $follp[$&k]
  set fn = $folln[$&k]
  let vbc = vector(16)
  let vbc[0] = vecmax(v($qn) - v($mn))
  let vbc[1] = vecmax(v($qp) - v($mp))
  let vbc[2] = vecmax(v($mp) - v($mn))
  let vbc[3] = vecmax(v($mn) - v($mp))
  let vbc[4] = vecmax(v($cn) - v($stages[$&k].master_track))
  let vbc[5] = vecmax(v($cp) - v($stages[$&k].master_hold))
  let vbc[6] = vecmax(v(vcc_div) - v($mp))
  let vbc[7] = vecmax(v($stages[$&k].rsb) - v($stages[$&k].master_reset))
  let vbc[8] = vecmax(v($mp) - v($qn))
  let vbc[9] = vecmax(v($mn) - v($qp))
  let vbc[10] = vecmax(v($qp) - v($qn))
  let vbc[11] = vecmax(v($qn) - v($qp))
  let vbc[12] = vecmax(v($cp) - v($stages[$&k].slave_track))
  let vbc[13] = vecmax(v($cn) - v($stages[$&k].slave_hold))
  let vbc[14] = vecmax(v(vcc_div) - v($qp))
  let vbc[15] = vecmax(v($stages[$&k].rsb) - v($stages[$&k].slave_reset))
  let vce = vector(19)
  let vce[0] = vecmax(v($mn) - v($stages[$&k].master_track))
  let vce[1] = vecmax(v($mp) - v($stages[$&k].master_track))
  let vce[2] = vecmax(v($mn) - v($stages[$&k].master_hold))
  let vce[3] = vecmax(v($mp) - v($stages[$&k].master_hold))
  let vce[4] = vecmax(v($stages[$&k].master_track) - v($stages[$&k].master_tail))
  let vce[5] = vecmax(v($stages[$&k].master_hold) - v($stages[$&k].master_tail))
  let vce[6] = vecmax(v($mp) - v($stages[$&k].master_reset))
  let vce[7] = vecmax(v($stages[$&k].master_reset) - v($stages[$&k].master_tail))
  let vce[8] = vecmax(v($qn) - v($stages[$&k].slave_track))
  let vce[9] = vecmax(v($qp) - v($stages[$&k].slave_track))
  let vce[10] = vecmax(v($qn) - v($stages[$&k].slave_hold))
  let vce[11] = vecmax(v($qp) - v($stages[$&k].slave_hold))
  let vce[12] = vecmax(v($stages[$&k].slave_track) - v($stages[$&k].slave_tail))
  let vce[13] = vecmax(v($stages[$&k].slave_hold) - v($stages[$&k].slave_tail))
  let vce[14] = vecmax(v($qp) - v($stages[$&k].slave_reset))
  let vce[15] = vecmax(v($stages[$&k].slave_reset) - v($stages[$&k].slave_tail))
  let vce[16] = vecmax(v(vcc_div) - v($fp))
  let vce[17] = vecmax(v(vcc_div) - v($fn))
  let vce[18] = vecmax(v(vcc_div) - v($stages[$&k].rsb))
  let tails = vector(2)
  let tails[0] = vecmin(v($stages[$&k].master_tail))
  let tails[1] = vecmin(v($stages[$&k].slave_tail))
  let stage_vbc = vecmax(vbc)
  let stage_vce = vecmax(vce)
  let stage_tail = vecmin(tails)
  let tails[0] = vecmax(v($stages[$&k].master_tail))
  let tails[1] = vecmax(v($stages[$&k].slave_tail))
  let stage_tail_max = vecmax(tails)
  echo "$stages[$&k]: vbc $&stage_vbc vce $&stage_vce tail $&stage_tail .. $&stage_tail_max"
  echo "$stages[$&k] vbc terms: $&vbc"
  if stage_vbc > div_vbc_max
    let div_vbc_max = stage_vbc
  end
  if stage_vce > div_vce_max
    let div_vce_max = stage_vce
  end
  if stage_tail < div_tail_vds_min
    let div_tail_vds_min = stage_tail
  end
  if stage_tail_max > div_tail_vds_max
    let div_tail_vds_max = stage_tail_max
  end
  let k = k + 1
end
echo "div_vbc_max = $&div_vbc_max"
echo "div_vce_max = $&div_vce_max"
echo "div_tail_vds_min = $&div_tail_vds_min"
echo "div_tail_vds_max = $&div_tail_vds_max"

* the same for clk_in
let vbc = vector(5)
let vbc[0] = vecmax(v(ckinp) - v(xclk.an))
let vbc[1] = vecmax(v(ckinn) - v(xclk.ap))
let vbc[2] = vecmax(v(xclk.an) - v(xclk.bn))
let vbc[3] = vecmax(v(xclk.ap) - v(xclk.bp))
let vbc[4] = vecmax(v(xclk.vbf) - v(xclk.eb))
let vce = vector(10)
let vce[0] = vecmax(v(xclk.an) - v(xclk.ta))
let vce[1] = vecmax(v(xclk.ap) - v(xclk.ta))
let vce[2] = vecmax(v(xclk.bn) - v(xclk.eb))
let vce[3] = vecmax(v(xclk.bp) - v(xclk.eb))
let vce[4] = vecmax(v(xclk.eb) - v(xclk.tb))
let vce[5] = vecmax(v(vcc_clk) - v(xclk.vbf))
let vce[6] = vecmax(v(vcc_clk) - v(ck_ffp))
let vce[7] = vecmax(v(vcc_clk) - v(ck_ffn))
let vce[8] = vecmax(v(vcc_clk) - v(ck_divp))
let vce[9] = vecmax(v(vcc_clk) - v(ck_divn))
let clk_vbc_max = vecmax(vbc)
let clk_vce_max = vecmax(vce)
let tails = vector(2)
let tails[0] = vecmin(v(xclk.ta))
let tails[1] = vecmin(v(xclk.tb))
let clk_tail_vds_min = vecmin(tails)
let tails[0] = vecmax(v(xclk.ta))
let tails[1] = vecmax(v(xclk.tb))
let clk_tail_vds_max = vecmax(tails)
echo "clk_vbc_max = $&clk_vbc_max"
echo "clk_vce_max = $&clk_vce_max"
echo "clk_tail_vds_min = $&clk_tail_vds_min"
echo "clk_tail_vds_max = $&clk_tail_vds_max"
echo "bench done"

* report the analysis time
rusage time
.endc
.end

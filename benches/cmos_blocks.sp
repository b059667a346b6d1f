* Leodub CMOS branch and lvl_up bench

.include $ROOT/spice/cmos_branch.spice

* split supplies to meter the branch and lvl_up
vreg vreg 0 {vdd}
vbranch vbranch 0 {vdd}
vlvl vlvl 0 {vdd}
vcclvl vcclvl 0 {vcc}
vccload vccload 0 {vcc}

* bias tails with 100 uA into one unit device
ibias vreg vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* drive clocks as the divider chain does, rising together at 1.0 ns
vck625 cks625 0 pulse(0 {vdd} 0.96n 80p 80p 0.72n 1.6n)
rck625 cks625 ck625 100
vck312 cks312 0 pulse(0 {vdd} 0.96n 80p 80p 1.52n 3.2n)
rck312 cks312 ck312 100

* the rest of each clock's load as clocks.clock_loads gives it with this branch and its four
* flip-flops simulated: 28 flip-flop clock pins, 14 and 7 latch-mux clock inputs, the logic's clock
* root and 600 and 250 um of wire
cload312 ck312 0 575.07f
cload625 ck625 0 226.05f

* reset the lane register
vrst rsts 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rsts rstb 1k

* send words 1000 1101 0100 0010 1011 0001 in l0..l3 order
* Word w is loaded by the ck312 edge at 4.2 ns + w x 3.2 ns, and each
* input moves on the ck312 falling edge before it.
vd0 ds0 0 pwl(0 0 2.55n 0 2.65n {vdd} 8.95n {vdd} 9.05n 0 15.35n 0 15.45n {vdd} 18.55n {vdd} 18.65n 0)
vd1 ds1 0 pwl(0 0 5.75n 0 5.85n {vdd} 12.15n {vdd} 12.25n 0)
vd2 ds2 0 pwl(0 0 12.15n 0 12.25n {vdd} 18.55n {vdd} 18.65n 0)
vd3 ds3 0 pwl(0 0 5.75n 0 5.85n {vdd} 8.95n {vdd} 9.05n 0 15.35n 0 15.45n {vdd} 21.75n {vdd} 21.85n 0)
rd0 ds0 d0 1k
rd1 ds1 d1 1k
rd2 ds2 d2 1k
rd3 ds3 d3 1k

* clock the lane register
x0 l0 l0n ck312 d0 rstb vreg 0 sg13g2_dfrbp_1
x1 l1 l1n ck312 d1 rstb vreg 0 sg13g2_dfrbp_1
x2 l2 l2n ck312 d2 rstb vreg 0 sg13g2_dfrbp_1
x3 l3 l3n ck312 d3 rstb vreg 0 sg13g2_dfrbp_1

* serialise and shift up
xbranch l0 l1 l2 l3 ck312 ck625 y vbranch 0 cmos_branch
xlvl y outp outn vcclvl vlvl 0 vbn lvl_up

* load with the data pair of a 1 mA cml_latch
xqa loadn outp tailload 0 npn13G2 Nx=1
xqb loadp outn tailload 0 npn13G2 Nx=1
xra vccload loadn 0 rppd w=2e-6 l=2.3e-6 m=1 b=0
xrb vccload loadp 0 rppd w=2e-6 l=2.3e-6 m=1 b=0
xrt tailload 0 0 rppd w=1e-6 l=5.8e-6 m=1 b=0

.control
set num_threads=1
echo "cmos_blocks: transient to 26 ns"
tran 5p 26n

* read the levels of this corner
let vddv = mean(v(vbranch))
let half = vddv / 2
let vccv = mean(v(vcclvl))
let diff = v(outp) - v(outn)

* find l0 of word 0 on y and at the lvl_up output
meas tran tload when v(ck312)=half rise=2
meas tran tyfirst when v(y)=half rise=1 td=5n
meas tran tfirst when diff=0 rise=1 td=5n
let latency = (tfirst - tload) * 1e9

* sample every slot centre
echo "cmos_blocks: sampling 24 bits"
compose expect values 1 0 0 0 1 1 0 1 0 1 0 0 0 0 1 0 1 0 1 1 0 0 0 1
let nbits = 24
let k = 0
let errs = 0
let highmin = 10
let lowmax = -10
while k lt nbits
  let ty = tyfirst + 0.4e-9 + 0.8e-9 * k
  let tl = tfirst + 0.4e-9 + 0.8e-9 * k
  meas tran ys find v(y) at=$&ty
  meas tran ps find v(outp) at=$&tl
  meas tran ns find v(outn) at=$&tl
  let bity = ys gt half
  let bitl = ps gt ns
  if bity ne expect[k]
    let errs = errs + 1
  else
    if bitl ne expect[k]
      let errs = errs + 1
    end
  end
  if expect[k] eq 1
    if ps lt highmin
      let highmin = ps
    end
  else
    if ps gt lowmax
      let lowmax = ps
    end
  end
  let k = k + 1
end

* average power over six ck312 periods
meas tran ibranch avg i(vbranch) from=4.2n to=23.4n
meas tran ilvl avg i(vlvl) from=4.2n to=23.4n
meas tran icc avg i(vcclvl) from=4.2n to=23.4n
let power = -(ibranch + ilvl) * vddv - icc * vccv

* check lvl_up device limits
let vce1 = vecmax(v(outn) - v(xlvl.ce1))
let vce2 = vecmax(v(outp) - v(xlvl.ce2))
let vbc1 = vecmax(v(xlvl.vcas) - v(outn))
let vbc2 = vecmax(v(xlvl.vcas) - v(outp))
let drain1 = vecmax(v(xlvl.ce1))
let drain2 = vecmax(v(xlvl.ce2))
let vcemax = (vce1 + vce2 + abs(vce1 - vce2)) / 2
let vbcmax = (vbc1 + vbc2 + abs(vbc1 - vbc2)) / 2
let lvmax = (drain1 + drain2 + abs(drain1 - drain2)) / 2
let tailmin = vecmin(v(xlvl.tail))

* time lvl_up output edges, 20 to 80 %
let edge = 0.6 * (highmin - lowmax)
let edgelow = -edge
meas tran trise trig diff val=$&edgelow rise=2 td=5n targ diff val=$&edge rise=2 td=5n
meas tran tfall trig diff val=$&edge fall=2 td=5n targ diff val=$&edgelow fall=2 td=5n
let riseps = trise * 1e12
let fallps = tfall * 1e12

* report
let swing = (highmin - lowmax) * 1e3
let powermw = power * 1e3
echo "errors = $&errs"
echo "bits = $&nbits"
echo "branch_latency_ns = $&latency"
echo "lvl_up_swing_mv = $&swing"
echo "branch_power_mw = $&powermw"
echo "lvl_up_rise_ps = $&riseps"
echo "lvl_up_fall_ps = $&fallps"
echo "lvl_up_vce_max_v = $&vcemax"
echo "lvl_up_vbc_max_v = $&vbcmax"
echo "lvl_up_lv_drain_max_v = $&lvmax"
echo "lvl_up_tail_min_v = $&tailmin"

* report the analysis time
rusage time
.endc

.end

# Design notes

Each entry is a design failure met while building Leodub, with its cause and the fix. Entries that
say "open" are not fixed yet and stand in `signoff/pending` where a row depends on them.

## Channel

- A dielectric loss with a fixed C and G = 2 pi f C tan(delta) is not causal, so the pulse started
  before the flight delay and no stable pole fit followed it. The stripline and twinax now use a
  wideband Debye permittivity, which gives the same G in band.
- With S22 kept behind the delay line, the data to be fitted was not passive (largest singular value
  1.011 at 15 MHz). S22 is fitted as zero. The model's SDD22 is below 0.013 above 1 GHz, so a
  matched receiver sees almost none of it.
- The vector fit took 22 s to 46 s when BLAS used every core of a busy machine. The package and the
  tests pin BLAS to one thread before numpy loads, and the fit takes about 2.5 s.
- An evenly spaced fit grid left errors of 0.02 at low frequency. The grid is logarithmic up to
  1 GHz and fine above.

## Lane measurement

- The far-end eye was first scanned from a fixed start phase over one UI and taken as periodic. A
  sampling phase one UI later belongs to the next symbol, so an eye that straddled the scan's start
  was measured at half its width. The scan now runs from -UI/2 to +UI/2 about a blind centre, and
  an eye that reaches the edge of the scan fails the measurement.
- Decisions were first taken at the phase of the data-aided eye. One wrong symbol closes the
  data-aided eye, which then moved the sampling phase and turned 2 errors into 25. Decisions are now
  taken at the blind centre, where |y| splits best into two levels, as a receiver would.
- A tap pulse run at a 1 ps step took 2 minutes. At a 5 ps step it takes 30 s, and the far-end
  pulse differs by at most 0.24 mV of a 166 mV peak.

## CML data path

- A cell instanced with `m=` did not scale the kit's nested subcircuits: an explicit m=10 inside was
  overwritten by the instance's m, and npn13G2 instances without one were not multiplied, so m=4 ran
  4 mA through each Nx=1 device. Every device in cml_latch, cml_sel and cml_div2 carries an explicit
  m=1 (the HBT symbol line prints `m=@m`), and tails are drawn as one wide multi-finger device, so
  an instance `m` now scales every device.
- Data and hold devices reached Vbc 0.37 V at tt with a 0.29 V swing because of clock-edge
  glitches. The latch loads were cut to 2u x 1.5u for a 0.25 V swing, which leaves transient peaks
  of 0.32 to 0.33 V lasting about 10 ps. Open: the settled Vbc is 0.25 V, but the project's own row
  on the transient peak is not met.
- The tree and flip-flop chain drew 113 mA with m=4 flip-flops and 0.1 mA followers. The flip-flops
  run at m=2 (error-free at 10 Gb/s at tt, slow and cold with the predriver loads) and the followers
  at 50 uA on rhigh, for 82 mA.
- In an ngspice control block `let x = a > 0` redirects output to a file named "0". Benches use
  `gt` and `lt`.
- A holding latch settles at its balanced state in the operating point, so static levels read from
  `op` are wrong. Settled levels are read in the transient while the latch is transparent.
- The tail mirrors run 7 % high (1.07 mA per unit) because their Vds is above the reference diode's.

## Clock path

- A tail drawn as m=4 inside cml_div2 came out as m=1 (0.07 V swing), for the same reason as in the
  data path. Every device is m=1 and tails use width and fingers.
- Divider data devices reached 0.335 V Vbc at tt. The loads give 0.25 V now, the reset level is
  0.72 VCC and the high-voltage reset switch is narrower, and the worst is 0.284 V. The clk_in buffer
  load was cut the same way (worst 0.295 V at slow).
- The first lvl_down (a resistor divider from the CML input into a 5-transistor comparator) took
  320 to 420 ps, because its comparator tail had only 0.1 V. It now has a 0.4 mA HBT preamplifier
  at VCC and dividers that set the comparator inputs near 0.85 V, and takes 200 to 330 ps. A wider
  comparator pair made it slower through Miller load.
- Open: the dividers' internal reset falls 100 to 200 ps after `rst`, so they start one ck10 edge
  late, and at slow the release overlaps the first edge. A miss would shift every divided clock by
  one ck5 period. A stronger pull-down on the internal reset node would fix it.

## Lane integration

- With the kit's lane-register flip-flops in the deck, ngspice found no operating point for the
  clock run or the lane: Newton iteration, gmin stepping and source stepping all ended in NaN, with
  the HBT temperature function receiving NaN. A 100 Mohm shunt on every node rescued the clock run
  but not the lane. Starting from zero with ramped supplies worked, but the bias line took more
  than 4 ns to charge the 13 pF of tail gates on it. The lane decks now find the operating point by
  ngspice's pseudo-transient (`optran`), and the supplies stay constant.
- A 15 ns pseudo-transient left clk_in's inputs at 0.34 V instead of 1.84 V, because the bench's
  10 pF coupling capacitors and the 5 kohm termination divider settle in about 100 ns. The dividers
  then ran free at 1.43 GHz and ck312 had a 1.4 ns period. The pseudo-transient runs 600 ns at
  100 ps steps, which costs about 5 CPU minutes of the lane run. A 50 ps step failed.
- The first rank of the tree captured on the rising ck1g25 edge, 160 ps after the CMOS branch's
  data reached it at tt, and the CMOS delay grows at slow. ck1g25 enters the tree inverted, so the
  capture falls near the middle of the 800 ps window. Inverting ck1g25 shifts the first rank by
  exactly one ck2g5 period, so the order out of the tree is unchanged.
- The first rank of the tree captures data that the CMOS branch launched from a ck625 edge through
  lvl_down, the latch-mux and lvl_up, so the lane's seven bench inputs are placed on the branch's
  own measured transitions, from a short run of the clock path and branch 0 at the same corner.

- The pattern lock first searched 1 ns either side of a guessed 1.0 ns from branch 0 to the pad.
  The real delay was 1.9 ns at slow, so the lock took a wrong offset and reported 64 errors on a
  lane that decoded without error. The guess is 1.7 ns and the search spans 2 ns either side.
- The compared bits first followed the sampling window, so a change of the latency guess moved
  them, and the slow corner's sub-eye read 30 mV from bits 35 to 161 and 48 mV from bits 40 to
  161. Every corner now compares serial bits 40 to 166, whatever the lock.
- The branch's latch-mux ranks have no reset, and at fast one of them showed a 1 before the first
  lane-register load, which the clock run counted as an error against a pattern that began with
  sixteen zeros. The clock run now looks for lanes 0, 8, 16 and 24 of the first half-words alone.
- At slow the middle level sits about 20 mV below zero while the outer levels are +113 and
  -162 mV at worst, so the magnitude sub-eye is the smallest of the three. Open: the cause of the
  offset is not found yet.

## Corners

The lane bench at each corner, on the schematic, in the CI run of `signoff run`, with the codes
that the model chose at that corner. Every corner compares serial bits 40 to 166.

| Corner | Codes (pre, main, post1, post2, post3) | Errors | Smallest sub-eye | Width | Way to the operating point |
|---|---|---|---|---|---|
| tt | -2, 15, 13, -15, -3 | 0 of 127 | 64.1 mV | 0.48 UI | 600 ns pseudo-transient |
| slow | -2, 15, 11, -15, -2 | 0 of 127 | 48.2 mV | 0.39 UI | 600 ns pseudo-transient |
| fast | -3, 15, 14, -15, -4 | 0 of 127 | 64.5 mV | 0.53 UI | 1 us pseudo-transient |
| cold | -2, 15, 13, -15, -2 | 0 of 127 | 44.7 mV | 0.38 UI | 1 us pseudo-transient |

At fast and cold the 600 ns pseudo-transient ended in a time step too small, and the 1 us one at
200 ps steps served. Post2 sits at its full code at every corner, so its span limits the fit. The
model's superposition eye over the same bits reads 108 to 123 mV against the lane's 45 to 64 mV,
because its tap pulses are driven from ideal sources rather than through the flip-flop chain and
the predrivers, so model_agreement stays open.

## CMOS branch and lvl_up

- `>` and `<` inside nutmeg `let`, `if` and `while` are redirections. The bench uses `gt` and `lt`.
- The first lvl_up pair (4u) needed Vgs of about 1.0 V at 0.9 mA, which starved the tail mirror.
  It is 24u with 4 fingers, and the tail sits near 0.5 V.
- With no current, the off cascode's emitter floated to within 0.16 V of its base, putting 1.54 V
  on a low-voltage drain. Each cascode emitter has a 40 kohm rhigh bleed of about 25 uA.
- The input and its complement from one inverter crossed low, so both gates were off for about
  100 ps and the tail collapsed. Separate gate drivers pull up fast and down slowly, so both gates
  are high at the crossing.
- The gate kick through the wide pair's Cgd lifted the off emitter to 1.46 V. MIM capacitors of
  80 fF on the emitters and 215 fF on the cascode base hold them.
- With the cascode base at 0.68 VCC the bled cascode reached Vce 1.605 V. The base sits at
  0.74 VCC, and the worst is 1.52 V at fast.
- Sampling the branch at fixed times caught lvl_up mid-transition at slow and cold, where the mux
  delay is about 0.3 ns. The bench samples from the measured first crossing.

## Output stage and bias

- `m=` on a subcircuit instance does not scale this kit's HBTs, because the npn13G2 and npn13G2v
  subcircuits take no `m`, and ngspice replaced an inner device's explicit `m` with the instance's
  instead of multiplying. A tap_dac at m=5 gave 2.7 mA instead of 10 mA. Every inner device is now
  m=1, multiplicity is drawn as fingers, and HBT cells are never instanced with `m`.
- The sign switch of tap_dac at 16u/0.13u dropped 0.29 V at 2 mA, because its source sits at 0.3 to
  0.5 V with body effect. It is 80u with 16 fingers and drops about 0.1 V.
- With a fixed rppd divider in front of the predriver pair, its tail had only 0.19 V at cold. The
  bottom resistor is rhigh (-2300 ppm/K), so the divider drops 0.19 of the follower level at 105 C
  and 0.14 at -20 C. The cold tail has 0.254 V and the slow Vbc is 0.224 V.
- The predriver's high level sat at VCC - 1.03 V at tt because the main quad's base current also
  flows in the common-mode resistor. R7 was cut from 679 to 626 ohm.
- A unit tail carried 93 uA at Vds 0.4 V against the diode's 0.52 V. The bias output PMOS is 7 %
  wider than its mirror. The unit still spans 91 to 107 uA over corners.
- Open: the tap collectors add about 150 fF to each pad against a share of 110 fF, so the pad node
  is 396 fF at tt and 414 fF at slow against the 380 fF budget. npn13G2v's fT falls steeply above
  about 1.5 mA per unit of emitter, which sets the device size.
- Open: the main predriver reaches only about 0.2 V of its 0.3 V swing in a single-UI pulse,
  because the main quad presents about 320 fF behind a 214 ohm load.
- Open: the predriver high level spans VCC - 0.875 V (cold) to VCC - 1.009 V (slow), because the
  rppd corner and the bias spread do not track.

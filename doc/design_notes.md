# Design notes

Each row below is a design failure met while building Leodub, with its cause and fix. A row whose
status is open is not fixed yet and stands in `signoff/pending` where a sign-off row depends on it.

## Channel

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The pulse started before the flight delay, and no stable pole fit followed it. | A dielectric loss with a fixed C and G = 2 pi f C tan(delta) is not causal. | The stripline and twinax use a wideband Debye permittivity, which gives the same G in band. | Fixed |
| The data to be fitted was not passive (largest singular value 1.011 at 15 MHz). | S22 was kept behind the delay line. | S22 is fitted as zero. The model's SDD22 is below 0.013 above 1 GHz, so a matched receiver sees almost none of it. | Fixed |
| The vector fit took 22 s to 46 s. | BLAS used every core of a busy machine. | The package and the tests pin BLAS to one thread before numpy loads, and the fit takes about 2.5 s. | Fixed |
| The fit left errors of 0.02 at low frequency. | The fit grid was evenly spaced. | The grid is logarithmic up to 1 GHz and fine above. | Fixed |

## Lane measurement

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| An eye that straddled the scan's start was measured at half its width. | The far-end eye was scanned from a fixed start phase over one UI and taken as periodic, but a sampling phase one UI later belongs to the next symbol. | The scan runs from -UI/2 to +UI/2 about a blind centre, and an eye that reaches the edge of the scan fails the measurement. | Fixed |
| 2 wrong decisions turned into 25. | Decisions were taken at the phase of the data-aided eye. One wrong symbol closes that eye, which then moved the sampling phase. | Decisions are taken at the blind centre, where \|y\| splits best into two levels, as a receiver would. | Fixed |
| A tap pulse run took 2 minutes. | The time step was 1 ps. | At a 5 ps step the run takes 30 s, and the far-end pulse differs by at most 0.24 mV of a 166 mV peak. | Fixed |

## CML data path

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| An explicit m=10 inside a cell instanced with `m` came out as the instance's `m`. | ngspice replaces an inner explicit `m` with the instance's (see Instance multipliers). | Every device in cml_latch, cml_sel and cml_div2 carries m=1 (the HBT symbol line prints `m=@m`), and tails are drawn as one wide multi-finger device. | Fixed |
| Data and hold devices reached Vbc 0.37 V at tt with a 0.29 V swing. | Clock-edge glitches. | The latch loads were cut to 2u x 1.5u for a 0.25 V swing. The settled Vbc is 0.25 V, and transient peaks of 0.32 to 0.33 V last about 10 ps. | Open, because the project's own row on the transient peak is not met |
| The tree and flip-flop chain drew 113 mA. | The flip-flops ran at m=4 and the followers at 0.1 mA. | The flip-flops run at m=2 (error-free at 10 Gb/s at tt, slow and cold with the predriver loads) and the followers at 50 uA on rhigh, for 82 mA. | Fixed |
| Static levels read from `op` were wrong. | A holding latch settles at its balanced state in the operating point. | Settled levels are read in the transient while the latch is transparent. | Fixed |
| The tail mirrors run 7 % high (1.07 mA per unit). | Their Vds is above the reference diode's. | None. | Known |

## Clock path

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| A tail drawn as m=4 inside cml_div2 came out as m=1 (0.07 V swing). | The same replacement of an inner `m` as in the data path. | Every device is m=1, and tails use width and fingers. | Fixed |
| Divider data devices reached 0.335 V Vbc at tt. | The divider's load swing and reset drive. | The loads give 0.25 V, the reset level is 0.72 VCC and the high-voltage reset switch is narrower, for a worst of 0.284 V. The clk_in buffer load was cut the same way (worst 0.295 V at slow). | Fixed |
| The first lvl_down (a resistor divider from the CML input into a 5-transistor comparator) took 320 to 420 ps. | Its comparator tail had only 0.1 V. | A 0.4 mA HBT preamplifier at VCC and dividers that set the comparator inputs near 0.85 V bring it to 200 to 330 ps. A wider comparator pair made it slower through Miller load. | Fixed |
| The dividers start one ck10 edge late, and at slow the reset release overlaps the first edge. A miss would shift every divided clock by one ck5 period. | The dividers' internal reset falls 100 to 200 ps after `rst`. | A stronger pull-down on the internal reset node would fix it. The plan now retimes `rst` in one ck10 flip-flop (Design review, case 16). | Open |

## Lane integration

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| With the kit's lane-register flip-flops in the deck, ngspice found no operating point for the clock run or the lane. Newton iteration, gmin stepping and source stepping all ended in NaN, with the HBT temperature function receiving NaN. | A 100 Mohm shunt on every node rescued the clock run but not the lane. Starting from zero with ramped supplies worked, but the bias line took more than 4 ns to charge the 13 pF of tail gates on it. | The lane decks find the operating point by ngspice's pseudo-transient (`optran`), and the supplies stay constant. | Fixed |
| A 15 ns pseudo-transient left clk_in's inputs at 0.34 V instead of 1.84 V. The dividers then ran free at 1.43 GHz, and ck312 had a 1.4 ns period. | The bench's 10 pF coupling capacitors and the 5 kohm termination divider settle in about 100 ns. | The pseudo-transient runs 600 ns at 100 ps steps, which costs about 5 CPU minutes of the lane run. A 50 ps step failed. | Fixed, and costly (Design review, case 17) |
| The first rank of the tree captured on the rising ck1g25 edge, 160 ps after the CMOS branch's data reached it at tt. | The CMOS delay grows at slow. | ck1g25 enters the tree inverted, so the capture falls near the middle of the 800 ps window. Inverting ck1g25 shifts the first rank by exactly one ck2g5 period, so the order out of the tree is unchanged. | Open at fast (Design review, case 12) |
| Seven of the eight tree inputs are bench sources. | The first rank captures data that the CMOS branch launched from a ck625 edge through lvl_down, the latch-mux and lvl_up. | The lane's seven bench inputs are placed on the branch's own measured transitions, from a short run of the clock path and branch 0 at the same corner. | Fixed |
| The pattern lock took a wrong offset and reported 64 errors on a lane that decoded without error. | The lock searched 1 ns either side of a guessed 1.0 ns from branch 0 to the pad, and the real delay was 1.9 ns at slow. | The guess is 1.7 ns, and the search spans 2 ns either side. | Fixed |
| A change of the latency guess moved the compared bits, and the slow corner's sub-eye read 30 mV from bits 35 to 161 and 48 mV from bits 40 to 161. | The compared bits followed the sampling window. | Every corner compares serial bits 40 to 166, whatever the lock. | Fixed |
| At fast the clock run counted an error against a pattern that began with sixteen zeros. | The branch's latch-mux ranks have no reset, and one showed a 1 before the first lane-register load. | The clock run looks for lanes 0, 8, 16 and 24 of the first half-words alone. | Fixed |
| At slow the middle level sits about 20 mV below zero while the outer levels are +113 and -162 mV at worst, so the magnitude sub-eye is the smallest of the three. | Not found yet. | None yet. | Open |

## CMOS branch and lvl_up

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The lvl_up tail mirror was starved. | The first lvl_up pair (4u) needed Vgs of about 1.0 V at 0.9 mA. | The pair is 24u with 4 fingers, and the tail sits near 0.5 V. | Fixed |
| A low-voltage drain saw 1.54 V. | With no current, the off cascode's emitter floated to within 0.16 V of its base. | Each cascode emitter has a 40 kohm rhigh bleed of about 25 uA. | Fixed |
| Both gates were off for about 100 ps, and the tail collapsed. | The input and its complement from one inverter crossed low. | Separate gate drivers pull up fast and down slowly, so both gates are high at the crossing. | Fixed |
| The off emitter rose to 1.46 V. | The gate kick through the wide pair's Cgd. | MIM capacitors of 80 fF on the emitters and 215 fF on the cascode base hold them. | Fixed |
| The bled cascode reached Vce 1.605 V. | The cascode base sat at 0.68 VCC. | The base sits at 0.74 VCC, and the worst is 1.52 V at fast. | Fixed |
| Sampling the branch at fixed times caught lvl_up mid-transition at slow and cold. | The mux delay is about 0.3 ns there. | The bench samples from the measured first crossing. | Fixed |

## Output stage and bias

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| A tap_dac at m=5 gave 2.7 mA instead of 10 mA. | ngspice replaces an inner explicit `m` with the instance's (see Instance multipliers). | Every inner device is m=1, and multiplicity is drawn as fingers. | Fixed |
| The tap_dac sign switch at 16u/0.13u dropped 0.29 V at 2 mA. | Its source sits at 0.3 to 0.5 V, with body effect. | It is 80u with 16 fingers and drops about 0.1 V. | Fixed |
| With a fixed rppd divider in front of the predriver pair, its tail had only 0.19 V at cold. | The divider ratio did not follow the follower's temperature drift. | The bottom resistor is rhigh (-2300 ppm/K), so the divider drops 0.19 of the follower level at 105 C and 0.14 at -20 C. The cold tail has 0.254 V, and the slow Vbc is 0.224 V. | Fixed |
| The predriver's high level sat at VCC - 1.03 V at tt. | The main quad's base current also flows in the common-mode resistor. | R7 was cut from 679 to 626 ohm. | Fixed |
| A unit tail carried 93 uA. | Its Vds of 0.4 V is below the reference diode's 0.52 V. | The bias output PMOS is 7 % wider than its mirror. The unit still spans 91 to 107 uA over corners. | Fixed |
| The pad node is 396 fF at tt and 414 fF at slow against the 380 fF budget. | The tap collectors add about 150 fF to each pad against a share of 110 fF. npn13G2v's fT falls steeply above about 1.5 mA per unit of emitter, which sets the device size. | None yet. | Open |
| The main predriver reaches only about 0.2 V of its 0.3 V swing in a single-UI pulse. | The main quad presents about 320 fF behind a 214 ohm load. | None yet (Design review, case 13). | Open |
| The predriver high level spans VCC - 0.875 V (cold) to VCC - 1.009 V (slow). | The rppd corner and the bias spread do not track. | None yet. | Open |

## ngspice and the kit

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| `let x = a > 0` in a control block wrote a file named "0". | `>` and `<` inside nutmeg `let`, `if` and `while` are redirections. | Benches use `gt` and `lt`. | Fixed |

### Instance multipliers

ngspice handles `m` on an X line itself, so `m` works on the kit's npn13G2 and npn13G2v lines even
though their subcircuits list Nx, El and selft and no `m`. An `m` on a cell instance reaches every
HBT below it, at any depth and from a parameter expression, whether or not the inner line carries
m=1. An explicit inner `m` is replaced by the instance's, not multiplied by it. You can therefore
instance a cell with `m`, as ff_chain and div_chain do, as long as every line inside is m=1, and
you must draw any multiplicity inside a cell as width, fingers or Nx. The lvl_up tail, drawn as
m=8, is the one inner multiplier left, so lvl_up must not be instanced with `m`.

The figures below come from an operating point of a small hand-run deck on the kit's models
(hbt_typ, mos_tt, res_typ, 27 C, ngspice 45), outside signoff, with Vbe 0.85 V and Vce 1.5 V.

| Instance | Collector current | Ratio |
|---|---|---|
| `npn13G2 Nx=1` | 0.6173 mA | 1 |
| `npn13G2 Nx=1 m=4` | 2.4693 mA | 4.000 |
| `npn13G2 Nx=4`, for comparison | 2.5490 mA | 4.129 |
| Cell holding `npn13G2 Nx=1 m=1`, instanced with m=4 | 2.4693 mA | 4.000 |
| Cell holding `npn13G2 Nx=1` with no `m`, instanced with m=4 | 2.4693 mA | 4.000 |
| The same cell one level further down, m=4 on the outer instance | 2.4693 mA | 4.000 |
| Cell instanced with `m={mf}` inside a subcircuit with mf=2 | 1.2347 mA | 2.000 |
| The same with mf=4 | 2.4693 mA | 4.000 |
| Cell holding `npn13G2 Nx=1 m=2`, no instance `m` | 1.2347 mA | 2.000 |
| Cell holding `npn13G2 Nx=1 m=2`, instanced with m=4 | 2.4693 mA | 4.000, not 8 |
| `npn13G2v Nx=1` | 1.6546 mA | 1 |
| `npn13G2v Nx=1 m=4` | 6.6180 mA | 4.000 |
| Cell holding `npn13G2v Nx=1 m=1`, instanced with m=4 | 6.6180 mA | 4.000 |
| Cell holding `sg13_lv_nmos m=2`, instanced with m=4 (Vgs 0.8 V) | 1.9471 mA | 4.000 of one device, not 8 |

cml_latch from the xschem netlist, transparent with its inputs at fixed levels, drew 3.674 mA from
VCC at m=1 and 7.349 mA at m=2 with the same output levels, and ngspice listed every HBT inside at
m=2. An earlier note that npn13G2 lines without an `m` were not multiplied (m=4 ran 4 mA through
each Nx=1 device) did not reproduce in this deck. The tap_dac figure above fits the replacement if
its four bit sources were drawn as m=1, 2, 4 and 8, since m=5 on each gives 20 of the intended 75
units.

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

## CPU time per simulated bit

No figures are recorded here yet.

## Crossed corners

No figures are recorded here yet.

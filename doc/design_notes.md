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
| Data and hold devices reached Vbc 0.37 V at tt with a 0.29 V swing. | Clock-edge glitches. | The latch loads were cut to 2u x 1.5u for a 0.25 V swing. The settled Vbc is 0.25 V, and transient peaks of 0.32 to 0.33 V last about 10 ps. | Open, see the next row |
| Latch and selector devices still peaked at 0.331 V (latch) and 0.328 V (selector) forward Vbc at slow for about 10 ps, worst in the ck5 rank at the c5 edge where a latch goes from hold to track. | While the clock inputs cross, the tail drops about 0.1 V (0.743 to 0.641 V at slow), and recharging its capacitance pulls the newly conducting output 65 mV below its low level. A bleed that halved the data-pair emitter's movement left the dip unchanged. | A 34 kohm rhigh bleed on every emitter node gave 0.357 V at slow (a 2.2 ns screen), and about 380 ohm of rppd in series with each clock and select base overshot the base for 0.336 V, so neither was kept. Degenerating the clock and select pairs with 153 ohm rppd (3u x 1.5u) held the tail to 25 mV of movement and the peak to 0.271, 0.282, 0.261 and 0.268 V at tt, slow, fast and cold in the cml_data bench, but in the CI run on c8119fa the slow lane then matched the expected serial bits in only 95 of 127 slots, while tt, fast and cold stayed error-free. The degeneration costs about 0.15 V of the clock pair's switching range, which the lane's divided clocks at slow do not have where the cml_data bench's clocks do. It was taken out again. | Open, after three recorded attempts |
| The tree and flip-flop chain drew 113 mA. | The flip-flops ran at m=4 and the followers at 0.1 mA. | The flip-flops run at m=2 (error-free at 10 Gb/s at tt, slow and cold with the predriver loads) and the followers at 50 uA on rhigh, for 82 mA. | Fixed |
| Static levels read from `op` were wrong. | A holding latch settles at its balanced state in the operating point. | Settled levels are read in the transient while the latch is transparent. | Fixed |
| The tail mirrors run 7 % high (1.07 mA per unit). | Their Vds is above the reference diode's. | None. | Known |
| The clock-edge Vbc peaks in cml_data came from the bench's clocks, pulses with 25 to 30 ps edges through m = 8 and 16 followers, which are stronger than the dividers (Design review, case 38). | The bench did not hold the real clock path. | The bench drives the tree and flip-flop chain from clk_in and div_chain (tx_clock), wired as in tx_core, from the lane's 10 GHz sine bench clock, with the reset released at 1 ns. lvl_down is loaded with stand-in capacitors of 250, 80 and 30 fF on ck312, ck625 and ck156. For every junction that passes 0.3 V the bench prints its peak, the peak's time and phase in the ck5 period, the number of excursions and the time spent above. At slow the worst peak fell from 0.331 to 0.305 V, and it moved from the ck5 rank to the ff2 master's data devices about 19 ps after each rising ck10 edge, where ff1 launches the next bit and the master has just gone to hold. Each excursion there lasts about 4 ps. Cold meets the row at 0.296 V. | Open at slow, see the last table of this section |
| After the cascoded tails were merged, the cml_data operating point failed at cold, and at slow the tree made 13 order errors and the chain 52. | The cascode gate (vcas) of every cml_latch and cml_sel comes from a 10 uA rhigh divider in the cell, which settles into the cascode's gate with a time constant of about 16 ns. The bench's 20 ns pseudo-transient left vcas at 0.61 V at slow and 0.56 V at cold against 0.707 V, and the lower tail device's Vds at 0.16 and 0.09 V. | The bench's pseudo-transient runs 100 ns. vcas then reads 0.707 V, and the lower tail device's Vds 0.23 V at slow and 0.19 V at cold. | Gone with the cascodes, which were taken out |
| At fast the 100 ns pseudo-transient failed on its first step at 100 and 200 ps, with NaN in an HBT's temperature function. | Not found. | At the fast corner's supply the pseudo-transient steps 20 ps, which costs about 210 CPU s for the operating point alone. | Gone with the cascodes, which were taken out |
| The flip-flop chain's taps were loaded by npn13G2 pairs on ideal 2 mA bench sources. | A stand-in for the tap predriver. | Each tap drives a tap_pre whose outputs carry 100 fF, as in the model bench. | Fixed |
| tree_ma read 42.8 and 50.2 mA in two slow runs with the same operating point. | The supply currents were read at the first point of the transient, after the pseudo-transient. | Each supply current is averaged over the last two ck1g25 periods of the run. | Fixed |
| With the cascoded tails the ff2 master's swing fell from 0.284 to 0.246 V at slow and from 0.257 to 0.238 V at cold. | The lower tail device runs at a Vds of 0.19 to 0.23 V, while the reference diode in bias runs at its own Vgs and vbn is unchanged. | The bias cell must set vbn for the cascoded tails. Part of the clock-edge Vbc margin below comes from the lost current. | The cascodes were taken out (Tails that track the reference) |
| The clock-edge Vbc peak follows the charge on the tail node, so cutting that node's capacitance was studied on copies of the slow cml_data deck. | Before the cascode the tail node held M1's drain and a 3 fF wire estimate. | Before the cascode (on 451c746), removing the wire estimate took the peak from 0.305 to 0.303 V, and removing M1's drain junction as well took it to 0.296 V. A 26u x 0.13u cascode, a quarter of the drain area at the same W/L, needs about 0.6 V of Vgs, so it left M1 0.11 V of Vds and the latches lost their swing (32 order errors). With the 100u x 0.5u cascode and Iref raised to 115.5 uA, which brings the ff2 master's swing back to 0.274 V, the peak is 0.286 V, and 0.285 V without the wire estimate. | No cell changed. The row is missed at slow by 4 mV since the cascodes were taken out |

The cml_data figures below come from the schematic, by `signoff sim signoff/leodub.toml cml_data
--corner CORNER`. The first line is the pulse-clock bench on 72d462e, and the others are the bench
on the real clock path on 451c746. The worst junction is the one that sets `latch_vbc_max`, and the
time above 0.3 V is that junction's total over the 7.4 ns run, reset and start-up included.

| Run | latch_vbc_max | Worst junction | Above 0.3 V | sel_vbc_max | latch_vce_max | latch_tail_vds_min | tree_errors | CPU s |
|---|---|---|---|---|---|---|---|---|
| slow, pulse clocks | 0.331 V | ck5 rank at the c5 edges | not printed | 0.328 V | 1.169 V | 0.636 V | 0 | 244 |
| tt | 0.320 V | ff2 master data device, 15 ps after a rising ck10 edge | 33 times, 230 ps | 0.302 V | 1.188 V | 0.642 V | 0 | 210 |
| slow | 0.305 V | ff2 master data device, 19 ps after a rising ck10 edge | 17 times, 60 ps | 0.300 V | 1.106 V | 0.629 V | 0 | 199 |
| fast | 0.332 V | ff2 master data device, at 1.08 ns just after the reset release | 65 times, 342 ps | 0.309 V | 1.233 V | 0.709 V | 0 | 252 |
| cold | 0.296 V | none above 0.3 V | | 0.290 V | 1.208 V | 0.442 V | 0 | 243 |

At fast the ck5 rank and the selector of the last mux2 also pass 0.3 V, by up to 12 mV. The row
applies at slow and cold only. The stand-in loads on lvl_down are estimates (32 flip-flop clock pins
at 2.8 fF from the kit's Liberty, 16 latch-mux clock inputs at about 6 fF, the logic's clock root and
wire on ck312), and they load only lvl_down's CMOS outputs, which the tree does not use.

After the cascoded tails were merged (ce28d38), the bench on 23c27cb gave the figures below, again
from the schematic by `signoff sim signoff/leodub.toml cml_data --corner CORNER`. Its taps drive
tap_pre, and its currents are averages over the last two ck1g25 periods. At fast the only junction
over 0.3 V was the ff2 master's data device before the reset release, 5 times for 10 ps in all.
`latch_tail_vds_min` is read at the cascode's drain (net `tail`). The lower tail device's Vds at the
operating point is 0.23 V at slow and 0.19 V at cold.

| Corner | latch_vbc_max | sel_vbc_max | latch_vce_max | latch_tail_vds_min | tree_errors | chain_errors | tree_ma | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.285 V | 0.270 V | 1.188 V | 0.669 V | 0 | 0 | 52.4 | 309 |
| slow | 0.259 V | 0.258 V | 1.113 V | 0.653 V | 0 | 0 | 46.3 | 262 |
| fast | 0.300 V | 0.279 V | 1.227 V | 0.734 V | 0 | 0 | 59.1 | 519 |
| cold | 0.261 V | 0.261 V | 1.212 V | 0.468 V | 0 | 0 | 44.1 | 356 |

The cascoded latch and selector tails were taken out again with the rest of the tracking tails
(Tails that track the reference), and the tree's ranks moved to their new clock phases (Clocks on
their real loads). The bench on the product's cells, with the tree wired as tx_core wires it, its
data 200 ps later to follow the first rank's capture on c1, the whole clock loads of
`clocks.clock_loads` on lvl_down (637.45, 251.2 and 52.45 fF) and the 20 ns pseudo-transient again,
gave the figures below (schematic, `signoff sim signoff/leodub.toml cml_data --corner CORNER`, runs
`cdr_CORNER`). At slow the worst junction is the ff2 master's data device, 86 ps after a rising c5
edge, 17 times for 50 ps in all, so `cml_latch_vbc` stays open at slow by 4 mV.

| Corner | latch_vbc_max | sel_vbc_max | latch_vce_max | latch_tail_vds_min | tree_errors | chain_errors | tree_ma | ngspice analysis (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.319 V | 0.300 V | 1.184 V | 0.643 V | 0 | 0 | 59.8 | 233 |
| slow | 0.304 V | 0.295 V | 1.098 V | 0.631 V | 0 | 0 | 54.4 | 223 |
| fast | 0.332 V | 0.306 V | 1.230 V | 0.710 V | 0 | 0 | 66.8 | 288 |
| cold | 0.296 V | 0.288 V | 1.203 V | 0.444 V | 0 | 0 | 50.9 | 279 |

## Clock path

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| A tail drawn as m=4 inside cml_div2 came out as m=1 (0.07 V swing). | The same replacement of an inner `m` as in the data path. | Every device is m=1, and tails use width and fingers. | Fixed |
| Divider data devices reached 0.335 V Vbc at tt. | The divider's load swing and reset drive. | The loads give 0.25 V, the reset level is 0.72 VCC and the high-voltage reset switch is narrower, for a worst of 0.284 V. The clk_in buffer load was cut the same way (worst 0.295 V at slow). | Fixed |
| The first lvl_down (a resistor divider from the CML input into a 5-transistor comparator) took 320 to 420 ps. | Its comparator tail had only 0.1 V. | A 0.4 mA HBT preamplifier at VCC and dividers that set the comparator inputs near 0.85 V bring it to 200 to 330 ps. A wider comparator pair made it slower through Miller load. | Fixed |
| The dividers start one ck10 edge late, and at slow the reset release overlaps the first edge. A miss would shift every divided clock by one ck5 period. | The dividers' internal reset falls 100 to 200 ps after `rst`. | `rst` passes lvl_up and one master-slave cml_latch pair on the dividers' ck10, which drives every cml_div2 through an emitter follower. Every divider starts on the next ck10 edge (`release_edge` 1 at tt, slow, fast and cold, bench `cml_clock`). | Fixed |
| Releasing the old reset while the slave latch was transparent gave an early first edge. | The master latch reset to the state that the first edge sets. | The master resets to `mp` low, so any release within a ck10 period starts the dividers on the next edge. | Fixed |
| The branch output rose 85 ps late on one ck625 edge and fell late on the other at slow. | cmos_mux2's `ckp` was one inverter behind `ckn`. | `ckp` comes through a transmission gate matched to the inverter. The spread at slow fell from about 100 to 48 ps, and the capture distance at slow rose from 115 to 198 ps. | Fixed |
| The 24 ns clock run at slow stopped with "timestep too small" in clk_in's Q4 at 15.65 ns. | A corner of the pulse source's edge. `method=gear`, `xmu`, `rshunt`, `minbreak` and a shifted delay failed at the same point. | The bench clock is a 10 GHz sine through 50 ohm. | Fixed |
| The master latch's ck1g25 led the divider output by about 160 ps, not 200 ps. | The tree's first rank loads that phase. | The phase is buffered by its own emitter followers (cml_follower), and the capture distance is measured where the latch sees the data. | Fixed |
| The cml_clock bench's own vbn read 0.42 V once the reset flip-flop was added, and only 39 of its 100 uA reached the diode, so every tail was starved (lvl_up swing 20 mV). | Not found. | The bench takes vbn from the bias cell (0.52 V). | Worked round |
| The cml_clock deck found no operating point by Newton iteration, gmin or source stepping with the flip-flop. A 200 ps pseudo-transient failed at slow and a 100 ps one at fast and cold, and signoff counts a failed try's error lines as a failed run. | The flip-flop's two stable states. | The deck picks its pseudo-transient step from the temperature: 100 ps above 100 C, 200 ps otherwise. Since 866770d `benches/hand_deck.py` tries that step first and five others after it (Crossed corners). | Fixed |

## Lane integration

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| With the kit's lane-register flip-flops in the deck, ngspice found no operating point for the clock run or the lane. Newton iteration, gmin stepping and source stepping all ended in NaN, with the HBT temperature function receiving NaN. | A 100 Mohm shunt on every node rescued the clock run but not the lane. Starting from zero with ramped supplies worked, but the bias line took more than 4 ns to charge the 13 pF of tail gates on it. | The lane decks find the operating point by ngspice's pseudo-transient (`optran`), and the supplies stay constant. | Fixed |
| A 15 ns pseudo-transient left clk_in's inputs at 0.34 V instead of 1.84 V. The dividers then ran free at 1.43 GHz, and ck312 had a 1.4 ns period. | The bench's 10 pF coupling capacitors and the 5 kohm termination divider settle in about 100 ns. | The bench clock is DC-coupled at clk_in's common mode (0.744 VCC) through 50 ohm, and the clock run finds its operating point by a 20 ns or 40 ns pseudo-transient (Design review, case 17). | Fixed |
| The first rank of the tree captured on the rising ck1g25 edge, 160 ps after the CMOS branch's data reached it at tt. | The CMOS delay grows at slow. | ck1g25 entered the tree inverted. That left 23 ps at fast (Design review, case 12). | Superseded by the next row |
| The falling ck1g25 edge captured 23 ps from the branch transition at fast and 257 ps before it at slow. | The CMOS launch moves with the MOS corner and the CML clock with the HBT corner. | The first rank captures on the falling edge of the ck1g25 master latch's phase, a quarter period earlier, and rank 2 on the rising ck2g5 edge, so the serial order is unchanged. Bench `capture` reads 357, 194, 227 and 230 ps at tt, slow, fast and cold at the tree input. | Fixed |
| Seven of the eight tree inputs are bench sources. | The first rank captures data that the CMOS branch launched from a ck625 edge through lvl_down, the latch-mux and lvl_up. | The lane's seven bench inputs are placed on the branch's own measured transitions, from a short run of the clock path and branch 0 at the same corner. | Fixed |
| The pattern lock took a wrong offset and reported 64 errors on a lane that decoded without error. | The lock searched 1 ns either side of a guessed 1.0 ns from branch 0 to the pad, and the real delay was 1.9 ns at slow. | The guess is 1.7 ns, and the search spans 2 ns either side. | Fixed |
| A change of the latency guess moved the compared bits, and the slow corner's sub-eye read 30 mV from bits 35 to 161 and 48 mV from bits 40 to 161. | The compared bits followed the sampling window. | Every corner compares serial bits 40 to 166, whatever the lock. | Fixed |
| At fast the clock run counted an error against a pattern that began with sixteen zeros. | The branch's latch-mux ranks have no reset, and one showed a 1 before the first lane-register load. | The clock run looks for lanes 0, 8, 16 and 24 of the first half-words alone. | Fixed |
| At slow the middle level sits about 20 mV below zero while the outer levels are +113 and -162 mV at worst, so the magnitude sub-eye is the smallest of the three. | The flip-flop chain holds one symbol before the clocks run, and the channel's tail still carries 13 % of the peak from 100 UI on, so the far end is still recovering through the compared bits. | The lane keeps this start-up in its figures, and the model adds the held symbol as one term from the settled step level (Design review, case 21). | Explained |
| The far end sat 18 to 100 mV off its DC level and drifted through every run. | ngspice's pseudo-transient leaves a T line's far side open, and the channel fit had poles of up to 4.5 us, which a 20 ns pseudo-transient does not settle. | The lane decks leave the T line out and move the far end by the channel's delay afterwards. The fit starts at 3 MHz (slowest pole near 200 ns), and a 1.5 us pseudo-transient finds the operating point. The held far-end level now matches the DC operating point within 0.2 mV. | Fixed |
| Long pseudo-transients failed at slow and fast. | The bias mirror diverges under large steps. | A ladder of smaller steps, then a short pseudo-transient whose state seeds a Newton solve with every latch held by `.ic`. KLU refuses `.ic` ("KLU mode cannot create a new element"), so the seeded run uses the sparse solver. | Fixed |
| A seeded Newton solve left the chain output at 0 V. | A latch settles at its balanced point in an operating point. | The latch nodes are held by `.ic`. | Fixed |
| A cml_div2 loading clk_in stalled every pseudo-transient of the tap decks at fast. | Not found. | The tap decks load clk_in's divider output with an estimated 30 fF a side instead of the divider. | Worked round |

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
| The pad node is 396 fF at tt and 414 fF at slow against the 380 fF budget. | The tap collectors add about 150 fF to each pad against a share of 110 fF. npn13G2v's fT falls steeply above about 1.5 mA per unit of emitter, which sets the device size. | See Output stage layout. | Open |
| The main predriver reaches only about 0.2 V of its 0.3 V swing in a single-UI pulse (74.6 % in one UI at slow). | The main quad presents about 320 fF behind a 214 ohm load. | 100 ohm loads and a 3.2 mA tail. It settles to 92.1 % at slow (`tap_pre_settle`, Design review, case 13). | Fixed |
| With the 3.2 mA tail the predriver swing fell to 0.275 V at slow. | Nx=1 pairs. | Nx=2 pairs, for a swing of 0.306 V at slow. | Fixed |
| The predriver high level spans VCC - 0.899 V (cold) to VCC - 0.998 V (slow), and its Vbc reaches 0.476 V and 0.439 V at two crossed corners. | The drop is the bias current times rppd, and the current follows the MOS corner while rppd follows the resistor corner. | A drop made independent of the resistor corner, tried by hand on the netlist, moved the miss to the quad Vbc (0.417 V) and the settling (88.9 %). A reference with a slight positive slope is needed. | Open at crossed corners |
| An idle half-quad's emitter reached 1.585 V at tt and 1.683 V at fast after a supply ramp, but only 1.21 V from a plain DC start. | An idle half-quad has no DC path. | A bleed on both emitters of every quad (12.5 uA a unit of m at tt), which brings them to 0.88 V at tt and 0.97 V at fast (`tap_lv_max`, Design review, case 15). | Fixed |
| The quad's npn13G2v PCell with le = 3 um breaks rule V1.c1. | A PCell fault at that length. | Emitter lengths are 2.5 um and 5 um only. | Fixed |

## Output stage layout

The output stage is drawn by `layout/out_stage.py` from the kit's PCells (npn13G2V, rppd, ptap1
and via_stack) with coordinates written out, and `make layout` writes `build/gds/out_stage.gds`.
The quad sizes and full-scale currents stand in one table (`TAPS`) at the top of the script, and
each device's width and height are read from its placed PCell, so any Nx and El can be drawn. Each
tap is a row of its four devices, pre at the bottom and post3 at the top, in the order A, B, C and
D. Each collector rises in one stack from Metal1 to TopMetal1 over the device's collector bar and
joins its trunk on TopMetal1 without crossing another net: padn runs up both edges and padp between
the pairs. The emitter straps run on Metal3 across each pair and out to the tail pins, tp at the
left edge and tm at the right. The inputs enter on Metal3 at the left. The padp load sits above the
array with its pad end down on the middle trunk, and the padn load sits above it with its pad end up
on a TopMetal1 bridge that joins the two edge trunks. The vcc ends of both loads face each other
across one TopMetal1 plate, which holds the vcc pin. The pads and ESD diodes stay a schematic cell
of their own (`pad_esd`), because Magic cannot extract the kit's ESD devices, and the kit's bondpad
model is empty. signoff's DRC and LVS pass on the drawn block, and every bench that holds the FFE
simulates its extraction (capacitance only).

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The first drawing put 121 fF of wiring on padn and 146 fF on padp, 32 fF of it between them (`signoff extract`). | The trunks ran right of the array, the padp tracks crossed the padn trunk, and both pad tracks ran the whole row side by side. | Trunks between the pairs, the columns in the order A, B, D, C, and each pad track only as long as its two devices. The pads carry 98 and 102 fF, 11.9 fF of it between them. | Fixed |
| With rsil loads the extracted stage gave 6.70 dB of return loss at slow against 8 dB. | rsil's 3100 ppm/K puts the load at 70.9 ohm at slow, where 8 dB allows about 424 fF a side. The schematic already held 422 fF (reset codes) and 459 fF (trained codes) at 5 GHz, and the extraction added about 110 fF. | rppd loads (170 ppm/K), 30 um by 5.5 um: 50.0 ohm at tt, 55.4 at slow, 45.0 at fast and 54.5 at cold, with 9 fF of body at the pad end where rsil had 34 fF. The return loss at slow was 8.07 dB with the first rppd drawing (`signoff sim`, return_loss bench) and is 8.11 dB in the CI run on bb53619. | Fixed |
| A 2 pF MIM capacitor from the predriver's common node to vcc took the pad figure at 1 GHz from 858 to 674 fF, but the return loss at 5 GHz from 6.70 to 6.59 dB. | At 1 GHz the pad moves the quad bases through Cbc, and the tail capacitance follows. At 5 GHz that path is not what sets the return loss. | Not kept. | Tried |
| The main predriver settled to 90.07 % in one UI at slow on the extracted stage. | The main quad's base nets carry 44 fF of drawn wiring, where the schematic had a 20 fF estimate. | The input tracks are 0.6 um wide, 1.8 um apart, and each ends at its last base, for 38 fF and 90.5 % (90.5 % also in the CI run on bb53619). | Fixed, with little margin |
| The taps bench found no quad device in the extracted netlist. | Magic writes the device kind in lower case (npn13g2v), and the netlist reader compared case. | The reader ignores case, as SPICE does. | Fixed |
| The pad node reads 771 to 1106 fF at 1 GHz against the 380 fF budget (CI run on bb53619). | 200 fF of pad and ESD as budgeted, about 190 fF of quad collectors where 110 fF was budgeted, about 100 fF of drawn wiring and load, and on the side that carries the tap current the effect of the first row above. | The three fixes above. The return loss, which the budget was set for, is met at every corner. | Open, after three recorded attempts |
| pad_node_cap read 771 to 1106 fF, where the differential half-circuit that sets the return loss held about 520 fF (Design review, case 29). | The row took Im(Y)/(2 pi f) of one pad at 1 GHz, which also counts the conducting quads' active admittance. | The row prints Im(2/Zdd)/(2 pi f) at 5 GHz, the larger of the reset and trained codes: 531.0 fF at tt and 528.8 fF at slow at the trained codes, 486.2 and 509.1 fF at the reset codes (`signoff sim` of the return_loss bench on a83b337, extracted stage). | Measurement fixed, the node open against 380 fF |

The layout fault draws the padn load at half its length on a copy of the script. signoff's LVS
then reports "XR2 is rppd W=30 L=5.5 in the schematic and W=30 L=2.75 in the layout".

### Current density

Every segment and cut array of the stage is sized for 70 % of the kit's limit at 105 C (SG13G2
process specification, maximum current densities) at the worst static current it carries, with the
tap currents at 1.2 times the first design's. The other 30 % covers the tail DACs, which give 1.21
times their full scale at fast, and the uneven share of the cuts in an array. The layout script
prints the widths and counts as it draws them.

| Net | Worst static current | Drawn |
|---|---|---|
| tp and tm of each tap (tail and emitter strap) | the tap's full scale: 4.8, 12, 7.2, 7.2 and 4.8 mA | Metal3 strap 3.43, 8.58, 5.15, 5.15 and 3.43 um wide; 11 x 3 Via2 on each emitter (23 x 3 on main) |
| each collector | the tap's full scale | one stack from Metal1 to TopMetal1 with 11 x 2 cuts a via level and 5 TopVia1 (pre and post3), 11 x 3 and 5 x 2 (post1 and post2), 23 x 2 and 11 x 2 (main); TopMetal1 pieces 1.8 um wide |
| padp and padn trunks and the padn bridge | the clamp, 28.8 mA and the bleeds | TopMetal1, 2.8 um wide |
| each load's pad end and vcc end | up to the clamp | stacks of 63 x 2 cuts a via level and 30 x 2 TopVia1 along the 30 um contact bar |
| vcc | both loads | one TopMetal1 plate between the loads, 30 um wide |

The check is `layout/current_density.py`, run by the bench `current_density` of
`signoff/out_stage.toml` under the row `current_density_ratio` (at most 1). The bench runs the FFE of
`spice/ffe.spice` on the extracted stage, with a 0 V source at each pad pin, at the clamp codes 8,
15, 15, 8 and 10 in four static patterns (sign 0 and 1, data 1 and 0), so that each device column
and each trunk carries the clamp current in one of them. Every terminal current comes from that
operating point, and each load's current is its pad pin's current less the collectors on that pad.
The check reads the GDS and rasterizes the drawn metal at 0.1 um, with each device terminal taken
from its placed PCell, joins the pieces through the cuts, and names each net by its label. It then
solves each net's metal as a resistive sheet (the kit's typical sheet and cut resistances) with the
label held at 0 V and each terminal drawing its current evenly over its own metal. A segment's ratio
is the current across a straight line from edge to edge of the metal over the limit for that
line's length, and a cut array's is its worst cut over the limit per cut. The PCells' own metal is
not judged.

The figures below come from `signoff run signoff/out_stage.toml` on 0b0760e (extracted layout, the
tail DACs still at the first design's currents, so 24 mA at the clamp). The ratio scales with the
current, so the 1.2 times currents read 1.2 times these figures, 0.85 at fast.

| Corner | current_density_ratio | Worst shape |
|---|---|---|
| tt | 0.637 | main tail on Metal3 at its pin, 10.94 mA across 8.58 um |
| slow | 0.574 | the same, 9.86 mA |
| fast | 0.707 | the same, 12.14 mA |
| cold | 0.571 | the same, 9.79 mA |

At fast the padn trunk carries 29.2 mA (0.69 of its limit) and the vcc stacks' worst cut 0.225 mA
(0.56). The redrawn stage costs no return loss. It moved the pad node's half-circuit capacitance at
5 GHz (bench `stage`, main tap at full code) from 507.9 to 500.0 fF at slow, and the stage's return
loss from 8.269 to 8.391 dB at slow, 9.025 to 9.156 dB at tt, 9.578 to 9.705 dB at fast and 8.540
to 8.669 dB at cold (both runs of `signoff run signoff/out_stage.toml` on the extracted layout, the
first on 920f35a). The lane's return_loss bench at slow (`signoff sim signoff/leodub.toml
return_loss --corner slow`, extracted stage) moved from 8.105 to 8.187 dB at the trained codes
(528.8 to 523.2 fF at 5 GHz) and from 8.293 to 8.420 dB at the reset codes. In the extraction the
second padn trunk and the bridge add 13 fF to padn's capacitance to ground, and the tails add 12 fF
to padn and 5 fF to padp, but the coupling between the pads, which counts twice in the
half-circuit, fell from 11.9 to 0.2 fF.

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The first drawn stage carried up to 7.9 times the limit at slow and 9.7 at fast, at 24 mA of clamp (the check on the first GDS, with the operating points of the redrawn stage's run). | Every width and count was set for the first currents by eye: tails on 1.5 um of Metal4 through 4 Via3 for up to 12.1 mA at fast, pad trunks on 1.5 um of Metal4 for up to 29.2 mA, the vcc strap on 2 um of Metal3, and the collectors through 2 to 4 Via1 (Design review, case 30). | The redrawing above, sized from the currents, and the check as a row. | Fixed |
| A one-row TopVia1 array wider than the cuts below it overloaded its 0.62 um Metal5 pad, 1.12 of the limit with a made-up 12 mA on the main collector. | Metal5 carried current sideways to the outer TopVia1. | TopVia1 stays within the span of the cuts below it, and the load stacks have two rows. | Fixed |
| The main tail read 0.81 at fast with straps sized for 80 % of the limit, which is 0.97 at 1.2 times the currents. | The tail DACs give 1.21 times their full scale at fast. | Every width and count is sized for 70 %. | Fixed |
| With the straps 0.3 um from the collector stacks, the tails put 35 fF on padn against 16 fF in the first drawing, and the return loss at slow was 8.289 dB. | The tail is an AC ground beside every collector stack's Metal3. | The straps keep 1 um from the stacks and reach down over the bases instead, for 8.391 dB. | Fixed |
| Straps on Metal3 and Metal4 in parallel, each at half width, read 1.41 at fast. | Near the pin Metal3 took 74 % of the tail current, because Metal4's share passes two Via3 arrays. | A single Metal3 strap. | Tried |
| The lowered main strap raised in1n's wiring from 35.8 to 40.6 fF (extraction), which loads the main predriver. | The strap's lower edge came within 0.52 um of the in_n track. | The input tracks moved 0.4 um lower, for 38.6 fF (in1p 37.0 against 38.3 fF). | Fixed |

## Output stage sizing study

The tap currents, quad sizes and predrivers were chosen by a study on the schematic stage,
because the drawn stage cannot follow new sizes until it is drawn again. `sweeps/stage_study.py`
writes each option's netlists under `build/study/OPTION` from the first design's netlists, and
`sweeps/stage_study.toml` is the sign-off configuration without the drawn stage, which you pick an
option of with `-D option=NAME`. Its `stage_model` bench (`sweeps/stage_model.py`) runs the model
bench's block runs and prints the eye at the searched codes that they compute. CI does not run the study.

The schematic stage carries the drawn stage's wiring as an estimate. On the return_loss bench at slow
(`signoff sim --corner slow`), the drawn stage's half-circuit pad node at 5 GHz, Im(2/Zdd)/(2 pi f),
is 528.8 fF at the trained codes and 509.1 fF at the reset codes, against 420.2 and 397.6 fF on the
schematic, so the drawn wiring adds 108.6 to 111.5 fF a pad. A lumped 108.6 fF on each pad gave the
drawn stage's return loss (8.105 dB) but left the main predriver's spread at 4.8 ps where the drawn
stage gives 5.8 ps, because the drawn stage also loads the quad bases. The study therefore adds the
drawn stage's whole extracted capacitance (145 capacitors between the stage's ports) to the schematic
of every option. With it, the first design gives 5.77 ps of spread and a 45.93 mV peak-distortion
eye at the searched codes, where the model bench on the drawn stage gives 5.8 ps and 45.62 mV. The
estimate does not grow with the devices, so it is low for a larger quad.

The eye at the searched codes is taken as in the architecture's timing fix: the main tap's response
alone is moved over the clock-to-output spread and the window is placed for its best minimum. The
voltage budgets are the load mismatch offset and the tail DAC mismatch at the searched codes (the
offset scaled by the DAC current, the DAC mismatch from the drawn tap_dac's device sizes), with the
static offset and noise of the trained codes. The width is the peak-distortion width less the spread.
The model bench's own figures were not yet printed for the searched codes when the study ran.

Every figure below comes from the schematic stage with the drawn wiring (`signoff sim
sweeps/stage_study.toml BENCH --corner CORNER -D option=NAME`): the spread and eye from the
stage_model bench at slow, the settling from tap_headroom's `pre_settle_pct` at slow and at fast, and
the pad node and return loss from the return_loss bench at slow (the pad node from its data, by
`python3 -m sweeps.stage_study --pad-node`). The first design's row takes its pad node and return
loss from the drawn stage. The target is at least 44 mV and 0.33 UI, with at least 8 dB of return
loss at every corner and every row of the tap benches met.

| Option | Change from the first design | Spread (ps) | Settling at slow, fast (%) | Height (mV) | Width (UI) | Pad node (fF) | Return loss (dB) |
|---|---|---|---|---|---|---|---|
| a | none | 5.77 | 90.5, 93.7 | 37.12 | 0.252 | 528.8 | 8.105 |
| b | currents 1.2 times | 6.71 | 88.9, 55.6 | 41.56 | 0.223 | 555.9 | 7.991 |
| c6 | b, main Nx=6 El=5 | not run | 83.3, not run | not run | not run | 568.0 | 7.720 |
| c8 | b, main Nx=8 El=5 | 16.30 | 77.8, not run | 29.82 | 0.117 | 586.5 | 7.474 |
| d6 | c6, post1 Nx=3 El=5 | not run | 83.3, not run | not run | not run | 577.3 | 7.545 |
| d8 | c8, post1 Nx=4 El=5 | not run | 77.8, not run | not run | not run | 605.4 | 7.160 |
| e70 | b, predrivers 70 ohm and 4.3 mA | 5.57 | 94.0, 64.8 | 43.68 | 0.214 | 557.6 | 7.953 |
| e6 | e70, main Nx=6 El=5 | 7.66 | 90.3, not run | 41.42 | 0.203 | 569.2 | 7.693 |
| e8 | b, main Nx=8 El=5, predrivers 50 ohm and 6.4 mA | 7.91 | 90.8, not run | 39.01 | 0.191 | 588.3 | 7.417 |
| f | b, predriver high level VCC - 1.05 V | 6.16 | 89.4, not run | 42.73 | 0.228 | 548.2 | 8.058 |
| f70 | e70 with f's high level | 5.43 | 94.3, 77.9 | 41.72 | 0.216 | 549.4 | 8.029 |
| g | f70 with a 4.8 mA tail | 5.68 | 93.5, not run | 42.00 | 0.213 | 549.9 | 8.020 |
| g80 | f, predrivers 80 ohm and 4.0 mA | 5.41 | 92.6, not run | 41.46 | 0.246 | 549.2 | 8.036 |
| k15 | f70 at 1.15 times the currents | not run | not run, 88.0 | not run | not run | 543.2 | 8.047 |
| k125 | f70 at 1.125 times the currents | 4.70 | 94.7, 92.0 | 40.40 | 0.253 | 539.3 | 8.065 |
| k | f70 at 1.1 times the currents (kept) | 4.67 | 94.7, 94.5 | 40.23 | 0.263 | 535.3 | 8.087 |

f70's settling at fast comes from the schematic without the drawn wiring (`signoff sim --schematic`),
and f70 with the high level 0.1 V or 0.15 V lower still settled 86.7 % and 90.8 % at fast, with the
predriver's Vbc at 0.305 V and 0.347 V.

No option reaches the target. k is kept: 40.23 mV and 0.263 UI against the first design's 37.12 mV
and 0.252 UI, with 4.67 ps of spread. The 1.2 times currents give up to 43.68 mV (e70), but no
option with them holds every row. Without a predriver change they miss the settling at slow and the
return loss at slow, and with one they leave the main predriver settling 55 to 78 % at fast, where
the clamp's static pattern puts the conducting main device's intrinsic junction 0.93 V forward and
an isolated bit must first clear its stored charge. k125 has the same height with less margin at fast
and less width. A larger main quad makes things worse on every count: its junction and substrate
area add more to the pad node than its smaller quasi-saturation takes away, and its base loads the
main predriver (Nx=8 needed 50 ohm loads to settle 90 % at slow, and still spread 7.9 ps). With k the
return loss at slow keeps 0.09 dB, which the stage's redrawing, with wider metal for the larger
currents, must not use up.

The cells as changed were checked on the schematic (`signoff sim signoff/leodub.toml taps
tap_headroom return_loss --schematic`, taps with 10 mismatch samples a corner) and on the schematic
with the drawn wiring (`signoff sim sweeps/stage_study.toml tap_headroom return_loss -D option=chosen`,
after `python3 -m sweeps.stage_study --chosen`). main_swing is 566 mV at slow, side_span at least
0.383 and tap_monotonic at least 0.753 LSB over the 40 samples (both worst at fast).

| Row | tt | slow | fast | cold |
|---|---|---|---|---|
| tap_pre_settle (%) | 98.1 | 94.7 | 94.5 | 96.4 |
| tap_quad_vbc (V) | 0.067 | 0.016 | 0.247 | 0.093 |
| tap_quad_vce (V) | 1.595 | 1.527 | 1.705 | 1.565 |
| tap_pre_vbc (V) | 0.250 | 0.279 | 0.196 | 0.207 |
| tap_lv_max (V) | 1.213 | 1.153 | 1.266 | 1.150 |
| return_loss (dB) | 8.527 | 8.087 | 8.937 | 8.248 |
| quad_vbci_trained_max (V) | 0.808 | 0.698 | 0.881 | 0.846 |
| quad_vbci_clamp_max (V) | 0.846 | 0.748 | 0.908 | 0.885 |

These are the figures with the drawn wiring. On the schematic alone every row holds as well, with
settling of 96.4 % or more and 9.76 dB or more of return loss. The intrinsic Vbc figures are printed
without a row, and the largest is post1's at the trained codes (the main quad's is 0.685 V at slow).

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| 1.2 times the tap currents alone gave 7.99 dB of return loss and 88.9 % settling at slow. | The conducting quads sit deeper in quasi-saturation (main 0.74 V intrinsic at slow at the trained codes), which adds to the pad node (556 fF) and to the main predriver's load. | The predriver's high level 0.1 V lower and 70 ohm loads with a 4.3 mA tail. | Fixed, at 1.1 times |
| With 1.2 times the currents the main predriver settled 55.6 % at fast (64.8 % with 70 ohm loads, 77.9 % with the high level lowered too). | At the clamp's static pattern the conducting main device's intrinsic junction is 0.93 V forward at fast, and the isolated bit must first remove its stored charge. | 1.1 times the first design's currents, which settles 94.5 % at fast. | Fixed |
| Main quads at Nx=6 and Nx=8 took the return loss at slow to 7.2 to 7.7 dB and the settling to 78 to 83 %. | The larger device's collector junction and substrate area add more to the pad than its smaller quasi-saturation takes away, and its base loads the predriver. | The quads keep their first sizes. | Tried |
| Lowering the predriver's high level further, to VCC - 1.15 or 1.2 V, raised the predriver's own Vbc to 0.305 and 0.347 V at fast. | The predriver's input levels stay where the flip-flops put them while its outputs move down. | Kept at VCC - 1.05 V (0.279 V at slow). | Tried |
| A lumped pad wiring estimate gave the drawn stage's return loss but 4.8 ps of spread where the drawn stage gives 5.8 ps. | The drawn stage also puts wiring on the quad bases. | The study adds the drawn stage's whole extracted capacitance to the schematic. | Fixed |

## ngspice and the kit

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| `let x = a > 0` in a control block wrote a file named "0". | `>` and `<` inside nutmeg `let`, `if` and `while` are redirections. | Benches use `gt` and `lt`. | Fixed |
| KLU lost operating points under mismatch and at a sweep point at cold. | Not found. | The taps bench runs one DC sweep a tap and sign without KLU. | Worked round |
| "node sign4 was not printed" in 2 of 40 taps runs. | ngspice's "Starting dynamic gmin stepping" notes on stderr landed in the middle of printed values. | The bench writes its values to a file with `print ... >>`. | Fixed |
| The block decks printed no CPU time. | This ngspice build prints nothing for `rusage cputime` in batch mode. | Every block deck ends with `rusage time`, which prints the analysis time of its one-thread run. The Python benches count CPU time from the operating system. | Worked round |
| Trying the tap_headroom bench's intrinsic Vbc readout in a `foreach` loop gave "no such device or model name q.xffe.xout.x" on every device. | ngspice reads `.` as part of a variable's name, so `$quad.qnpn13g2v` named a variable that does not exist. | The deck writer spells out each device's lines. | Fixed |
| `.noise` through the channel fit gave 189 V rms. | The fit's controlled sources count as noisy. | Noise is taken at the pads into a noiseless 100 ohm and carried to the far end by S21. | Fixed |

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

## Model

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The model read 108 to 123 mV against the lane's 45 to 64 mV. | The pulse runs stopped 2.5 ns after the flight delay with 16 cursors, the pulses came from ideal sources, and the model ignored the symbol held before the clocks ran. | Each tap's step response from its own flip-flop at operating codes, continued to the settled level, every cursor to 0.1 % of the peak, and the held symbol as one term (Design review, cases 10, 11 and 21). The model agrees within 0.1 to 6.3 % at every corner. | Fixed |
| After the first rebuild the model still missed by 16 to 71 %. | A 10 to 15 ps pattern-dependent delay at the old main predriver's output, which superposed step responses cannot carry. | The faster predrivers removed most of it. | Fixed |
| A tap's pulse per code was 7 % higher and 8 ps earlier at code 7 than at code 15 (post1, cold). | The pulse shape changes with the tap current. | Each tap's response is taken near its operating code (at least 4) and scaled to full code. | Fixed |
| An eye open across the whole unit interval stopped the model bench. | The scan refused an eye that reached its edge. | Such an eye is measured 1 UI wide, and a closed eye is reported with width 0 (Design review, case 18). | Fixed |
| The model's timing budget cost 5.14 mV at slow at the trainer's codes (-2, 15, 10, -11, -1). | The window of the main predriver's 5.8 ps spread was centred on the eye's best single phase, and the eye's top is flat (25.99 mV at -1 ps, 25.98 mV at 0 ps), so the window reached the steep side. It also moved every tap, although only the main predriver spreads. | The window moves the main tap's cursors alone, the sampling phase is the one whose worst height over the window is largest, and the width is the open range of that worst height (Design review, case 34). In the model bench at slow on e496985 the budget is 3.52 mV and 0.030 UI at the trainer's codes, where moving every tap would give 2.54 mV, and the width is 0.200 UI where the spread taken off the width gave 0.172 UI. | Fixed |
| The model's sub-eye at slow is 22.9 mV (0.134 UI) against 40 mV (0.3 UI). | The trainer's codes (-4, 15, 15, -13, -1) set the cursors near the taps to zero and leave the skin-effect tail, for 31.4 mV of peak distortion. The codes searched inside the spans and the clamp, (-4, 15, 15, -12, -8), give 52.8 mV. | A post3 vote on the error sign times a sum of the data products weighted by the channel's tail, studied on the trainer's Python reference with the slow corner's cursors, moved post3 to -5 to -7 and gave 35.7 to 51.7 mV over six seeds (32 votes, margin 12, 6144 messages). The rest is the 1 LSB wander of pre, post1 and post2 at an optimum pressed against the clamp. Not built. | Open |
| With the tail rule on post3 (the sign of x[n]x[n-3] + ... + x[n]x[n-7]) and the codes averaged over messages 1024 to 2047, the model's sub-eye at slow is 32.46 mV (0.24 UI) at the trainer's codes (-3, 15, 14, -12, -5), against 40 mV (0.3 UI). The same bench on 1866c5d, with post3 on x[n]x[n-3], gave -5.28 mV (0.03 UI) at (-3, 15, 15, -13, 0). Both from `signoff sim signoff/leodub.toml model --corner slow` with the output stage's schematic. | The trainer's codes give 39.72 mV of peak distortion where the searched codes (-4, 15, 15, -13, -5) give 49.60 mV. Over 8 seeds of the Python reference on the slow cursors the tail rule's last codes reached a median of 35.7 mV (18.5 to 49.6) and the former rule's 27.6 mV (-9.9 to 37.5), and the averaged codes 27.5 mV (18.5 to 38.6), because the mean was rounded towards zero (see Logic). With the mean rounded to the nearest code, the bench on 4100dda gave 34.36 mV (0.24 UI) at -4, 15, 15, -12, -6, with 44.36 mV of peak distortion. The sign-sign loop minimises the outer error, not the peak distortion, and settles post2 and post3 one LSB apart from the searched codes. | The tail rule, the averaging and the rounding are built. This is the fourth recorded attempt on the row. | Open |
| The estimate at 1e-12 read -18.5 mV at tt and -8.2 mV at slow (CI run on c36b671), below the stretch row's 20 mV. | It was the model's eye figure less a 7-sigma Gaussian term, so the worst pattern of the whole tail stood for every symbol, and the circuit's noise was counted again after the noise budget. | A statistical eye over the unfolded cursors to 0.1 % of the peak, with the circuit's noise in the distribution only (Design review, case 35). In the model bench on 6a2df6f it gives 75.3 mV at tt and 40.6 mV at slow. | Fixed at tt and slow, fast and cold not run |

## Logic

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| One training run took 84 CPU s in Icarus. | Loops over single bits in the PRBS and precoder functions. | Whole-vector steps, for 8 to 11 CPU s a run. | Fixed |
| With a bare majority vote the codes wandered 3 to 4 LSB after convergence, and one of six runs of the Python reference ended with a closed eye (-9.9 mV). | Near convergence the 16 votes are close to random. | A tap steps only when 11 of its 16 votes agree. Over 12 seeds of the reference the smallest eye was then 26 mV. | Fixed |
| The first run of the kit's OpenROAD flow missed the 3.2 ns ck312 period by 4.3 ns at the slow Liberty corner (1.08 V, 125 C). | The clamp checks in tx_regs and in the trainer summed five tap currents in one cycle (about 7.5 ns). The precoder ran the pattern select, the PRBS advance and its 6-level prefix in one cycle, and the trainer looked up PRBS bits in its vote cycle. | The register block keeps the room under the clamp for every tap, so a check is one compare, and a tap write is checked in the cycle after its strobe and applied on the next edge. The prefix is split across the word register and a middle register, the message lookups are taken as the message is latched, decisions are registered a cycle ahead, and the load phase is carried to the rising edge. The logic bench gives the same trained codes and cases as before. | Fixed, slow setup slack 0.036 ns with the 5 % derate |
| ABC built the precoder's xor tree 10 levels deep for 5 stages. | ABC maps with the typical Liberty at the SDC period and trades depth for area. | `ABC_CLOCK_PERIOD_IN_PS = 1600`, with the register split above. | Fixed |
| The flow's detailed routing takes about 1800 of the flow bench's 2355 CPU s. | 5,497 cells on two cores, five router iterations from 1631 violations down to 0. | None yet. The bench's CPU is counted in the CI time that stands in `signoff/pending`. | Open |
| The CI run on bc3d842 ended SIGNOFF FAIL because the planted trainer_sign fault no longer applied. | The patch changed the trainer's combinational step decision, which the pipelining for the flow moved into registers. | The patch now swaps the step directions in the registered decision. On a patched copy the logic bench gave 6 failures in 12 cases. | Fixed |
| `python3 -m leodub.logic --build` with a relative folder failed the reset_outputs and latency cases. | The result files were named relative to a folder that the simulator runs inside. | The folder is resolved to an absolute path. | Fixed |
| With the tap currents at 1.1 times, the trainer_reference case failed in the CI run on c36b671 ("26.400000000000002 <= 26.4"), and the trainer fault then failed too, because its row failed without the fault. | The case judged the trained codes' sum in milliamps, and 1.1 x 360 / 15 in floating point lands just above the rounded limit. | The case judges the sum in code units against 360, as the register block and the trainer do. `signoff sim` of the logic bench then gave 0 failures in 12 cases. | Fixed |
| With no message after start, training never ended and done never rose (Design review, case 39). | The trainer ended only when its message count reached timeout x 256, and a far end that cannot lock sends nothing. | The time-out counts ck312 cycles (timeout x 256 x 64), and fewer than the 2048 messages that training needs end in starved with the codes from before the start, never in cannot_open. silent_back_channel and slow_channel_short show it, and silent_back_channel fails on the old trainer. | Fixed |
| A status write in the same cycle as an overrun lost the overrun flag. | The clear was the later assignment to the flag. | Every flag is set ahead of a clear in the same cycle. overrun_with_status_clear fails on the old register block. | Fixed |
| A tap write strobed on the edge where training fell was neither applied nor flagged. | The refusal looked at training a cycle after the strobe, when it had fallen, and the load of the trained codes took priority over the write. | A tap write is refused when the trainer is busy at its strobe or at its check, and sets write_refused. tap_write_at_end fails on the old logic (post2 kept the trained -6, no flag). | Fixed |
| The tap outputs showed the codes from before the start for one ck312 cycle at the end of training (0, 15, 0, -5, 0 between the trainer's 8, 15, 11, 1, 12 and the same codes in the registers). | training fell on the edge where the trainer raised trained, and tx_regs loaded the codes on the edge after. | The trainer raises trained a cycle before training falls, so the registers load on the edge where it falls. codes_at_end fails on the old logic. | Fixed |
| Two start strobes on consecutive cycles dropped the message taken on the second. | The second strobe saw training still low and restarted the trainer, which then ignored the message. | A control write while the start strobe or training is active never starts, and sets write_refused. double_start fails on the old logic (0 messages counted). | Fixed |
| A training run of 2048 messages took 48 CPU s in Icarus on the logic bench, 260.8 CPU s for the bench. | The trainer and the register block evaluated their per-tap loops and code products on every cycle (about 2 of the design's 3.1 CPU s per 16384 idle cycles), and the far end's PRBS7 search tried up to 127 starts over 2048 bits (7 ms a message). | The per-tap decisions and products are combinational and registered as vectors, and the index comes from one 7-bit run, checked against every known bit. A run of 2304 messages takes 18 to 20 CPU s, and the bench with 21 cases 200 CPU s. | Fixed |
| The averaged codes lose up to 1 LSB on every side tap whose mean lies just under a whole code. On the slow cursors of the model bench on 1866c5d the Python reference over 8 seeds gave a median peak-distortion eye of 27.5 mV (18.5 to 38.6) for the averaged codes, 35.7 mV (18.5 to 49.6) for the last codes, and 38.9 mV (22.7 to 44.1) for the same means rounded to the nearest code, every one inside the clamp. | The means sit at 13.97 to 14.95 for post1 and -11.9 to -12.96 for post2, and rounding towards zero, which keeps the mean inside the clamp, takes each to the smaller code. | The mean is rounded to the nearest code, and every tap towards zero only where the nearest codes would pass the clamp, which truncated means of codes inside the clamp never do. On the model bench at slow on 4100dda the trainer's codes became -4, 15, 15, -12, -6 (44.36 mV of peak distortion, 34.36 mV with every budget, against 39.72 and 32.46 mV). The logic bench gave 0 failures in 21 cases, and its training cases reached 0.93, 0.94 and 0.84 of the searched eye. | Fixed |
| With the averaged codes rounded to the nearest code, the flow bench on the merged logic missed setup by 5.10 ns at the slow Liberty corner and 0.28 ns at fast (all other flow rows met, 4094 CPU s). | The rounding took the window's sums through the nearest and truncated means, five code products, their sum, the clamp compare, the choice and the chosen sum into tap_room in one cycle. | The means, the products, the sums and the choice are four registered stages, and the mean is loaded four cycles after the window's last message, which no next message can reach within 63 cycles. A synthesis of the logic alone timed with OpenSTA at the slow Liberty corner then put the trainer's paths behind the register block's. | Fixed |
| The lane outputs were timed to the next rising ck312 edge, while the first rank captures them on the falling edge 1.6 ns after the launch (Design review, case 40). | The output delays followed the status outputs' readers. | lane is timed against the falling edge with 0.3 ns of setup and 0.1 ns of hold. With these constraints and the earlier flow settings, the flow bench kept 0.0016 ns of lane slack at slow, with 0.81 ns of clock insertion delay, 0.32 ns from clock to Q and a 0.12 ns port buffer in the half period. Clock repeaters 200 um apart (one buffer level fewer), ck312 placed under the tree's root and no output port buffers gave 0.69 ns of insertion delay and 0.202 ns of slack (flow bench on e2c6e9f), and 0.235 ns with the placement density below (flow bench on feb44d3). | Fixed |
| rst was a false path, yet it reached the 480 reset pins of the routed block over 0.25 to 5.87 ns, so its release straddled two ck312 edges and recovery was never timed (Design review, case 40). | The SDC took it that no ck312 edge lies near the release. | A two-flip-flop synchroniser releases the reset, rst is excepted only at the synchroniser's set pins, and recovery and removal from its output to every one of the 480 reset pins are timed, at worst 0.462 and 0.692 ns at slow and 1.308 and 0.252 ns at fast (flow bench on feb44d3). The flow bench fails when rst reaches any other pin. | Fixed |
| The flow bench took the 5 % derate from a line that its own script printed, and passed slew, capacitance and fanout violators. | The report's derate line came from the script, not from OpenSTA, and the violator list was never read. | The bench reads the derate from the constraints that OpenSTA writes back from the timing session, and any violator fails it. | Fixed |
| With the constraints above, detailed routing started from 1469 violations and took 1570 CPU s of router time (flow bench on e2c6e9f, Design review, case 42). | Cells placed at density 0.6 in a core at 40 % utilisation crowd Metal2, and nearly every first-pass violation was a Metal2 short or spacing. | PLACE_DENSITY 0.5 started routing from 1358 violations and took 1227 CPU s of router time, with no route violation left and every flow row met. The bench took 1976 CPU s against 2322 (flow bench on feb44d3). The machine was shared with other runs, so these CPU figures can move by about a tenth. | Improved |
| The trainer kept registers that reach no output: the truncated products and their sum, the sum of the chosen mean (mean_units) and a load of tap_room from it when the mean was taken. It also compared nearest_units with the clamp twice. | tap_room feeds only the clamp check of an applied step. No step is applied after the mean is loaded, and a new start loads tap_room again. | The truncated products and sums, mean_units and the tap_room load at the mean are removed, and use_nearest alone compares nearest_units with the clamp. The logic bench gave 0 failures in 21 cases (277.9 CPU s), and the trainer_sign patch still applies. | Fixed |
| With the trainer above and the flow unchanged, detailed routing started from 1858 violations and the route step took 2028 of the flow bench's 2802 CPU s (flow bench on 7da7aff, Design review, case 42). Setup at slow missed by 0.0238 ns, from registers.trained_product to trained_total. Nearly every first-pass violation was on Metal2 (583 spacing, 587 shorts and 414 rechecks). | Global routing put the long vertical runs on Metal2, and Metal4 took under 2 % of its capacity. Those runs crossed the pin stubs, the Via1 pads and their min-area patches. | The global router keeps 30 % of Metal2's tracks (adjustment 0.7 against 0.3 on the other layers), so it moves the long vertical runs to Metal4. The table below gives the runs. | Improved |
| Detailed placement padded by one site missed setup at slow by 0.0396 ns, from registers.trained_product to trained_total (flow bench on 0322a8c with CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1). | Legalisation moved the cells of the register block's sum of five products after the timing-driven global placement. | Global placement takes the same one-site padding, and setup at slow then kept 0.0584 ns (flow bench on 3de627b). | Fixed |

### Routing effort

The flow bench prints the first routing pass's violations (route_first_pass_violations) and the CPU time of the route step (route_cpu_s) beside its rows. Every run below used OR_SEED 1 on two cores, and its slacks come from the routed block with the parasitics that the flow extracts. The machine was shared with other runs, so the CPU figures can move by about a tenth.

| Run | Flow settings | First pass | Metal2 shorts | Pin access CPU s | Route step CPU s | Bench CPU s | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| CI run on f202187, trainer with its dead state | adjustment 0.3, no padding | 2048 | 567 | 256 | 2083 | 2862 | 0.0026 | 0.1344 | 0.7542 | 0.0643 |
| flow bench on 7da7aff | adjustment 0.3, no padding | 1858 | 587 | 256 | 2028 | 2802 | -0.0238 | 0.1219 | 0.7618 | 0.0367 |
| flow bench on 0322a8c | Metal2 at 0.7 | 1243 | 158 | 268 | 1273 | 2063 | 0.0248 | 0.1096 | 0.7584 | 0.0353 |
| flow bench on 0322a8c with CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | Metal2 at 0.7, padding in detailed placement | 1268 | 129 | 63 | 1072 | 1609 | -0.0396 | 0.1350 | 0.7637 | 0.0609 |
| flow bench on 3de627b | Metal2 at 0.7, padding in both placements | 1082 | 114 | 57 | 994 | 1541 | 0.0584 | 0.1386 | 0.7593 | 0.0670 |

The Metal2 adjustment halved the CPU of the first pass (624 to 333 s), and the router cleared the rest in four passes instead of seven. Padding cuts pin access, which both the global and the detailed route steps run, from about 260 to 60 CPU s each, because cells no longer abut. The flow bench on 3de627b took 919 s of wall time against 1664 s on 7da7aff. Its worst setup path at slow is the trainer's sum of the nearest products (trainer.nearest_product to nearest_units). Setup at slow rests on that sum and the register block's trained_total, and in these runs each moved by up to 0.08 ns from one placement to the next.

## IBIS model

The IBIS model is an Open_sink with no [Pullup], because the pad is pulled up only by its 50 ohm load
to VCC. Its clamp tables are the pad current with the driver off and its pulldown is the rest. The
ibis bench fails if the driver's high state moves the pad current by more than 1 % of the pulldown
between VCC - 1.5 V and VCC, and the generator solves each waveform for the pulldown's switching
coefficient against the tables, as a simulator does, before it replaces the file. C_comp is the
return-loss bench's 5 GHz half-circuit figure at the reset codes, with typ from tt and min and max
the smallest and largest of the three corners, and the notes give each corner's own value for
`ibis_tables`.

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The model was an Output with a [Pullup] of about 1e-8 A, so a simulator's two-waveform solve had condition numbers of 1e6 to 7e8 (Design review, case 31). | A CML output has no pullup device, so the table was the difference of two nearly equal currents. | Open_sink without [Pullup]. The high state differs from the clamps by 0.0002 % (tt), 0.017 % (slow) and 0.0003 % (fast) of the pulldown, and the solved coefficient runs from -0.012 to 1.155 with its ends within 0.004 of 0 and 1 (`make ibis` on 45a310e, schematic with the extracted output stage). | Fixed |
| C_comp was 608 fF typ, and its min and max columns were in corner order. | C_comp was the one-pad 1 GHz figure of Design review case 29, written by corner like the tables. | The 5 GHz half-circuit, 486.2, 509.1 and 471.9 fF at tt, slow and fast, written by value. | Fixed |
| At slow the solved pulldown coefficient sat at 0.033 with the driver high. | The ground clamp bends at the corner's own VCC, and slow's 2.375 V lay between grid points 0.1 V apart, so a simulator's interpolation put the clamp 0.37 mA off at the pad's high level. | The ground clamp's grid holds the VCC of every corner, and the coefficient's ends must lie within 0.02 of 0 and 1. | Fixed |
| The AMI model spaced its taps exactly one UI, while the transistor taps are skewed against main (Design review, case 32). | Each tap's predriver and quad have their own delay, which the superposed model carries in each tap's own step and the AMI model did not. | Each tap has its own delay parameter (0 to 100 ps, linear interpolation between samples), measured by `ami_eye` from the lane bench's tap step runs at half the settled step and passed in against the earliest tap. At slow the taps led main by 26.4 ps (pre), 10.3 ps (post1 and post2) and 28.0 ps (post3), and the AMI sub-eye read 69.35 mV against the lane's 70.24 mV (1.3 %, against 7.0 % before) in `signoff sim` of the lane bench on 50292b1. | Fixed at slow, the other corners not rerun |
| After the return_loss deck stopped writing the one-pad admittances, the stage bench of `signoff/out_stage.toml` gave no figure at any corner. | The stage deck still wrote its three ac runs with the one-pad columns, and the shared reader takes exactly the frequency, return loss and Zdd. | The stage deck runs the differential ac alone, as return_loss does. | Fixed |
| The planted main DAC sign fault no longer applied after the tap DAC moved to 1.1 times its current. | The patch carries a copy of tap_dac with the old finger widths, and its context held the old comment on the DAC multipliers. | The patch was written again from the new tap_dac netlist. On a patched copy the taps bench gave 0.15 mVppd of main swing at slow. | Fixed |
| The AMI model's agreement with the lane at fast fell from 0.8 % to 17.1 % on the stage at 1.2 times the currents, with pre and post3 measured 38 ps ahead of main. | At the far end a tap's half-settled point lies on the channel's slow rise, so a small change in a tap's pulse shape moves it by tens of picoseconds, and the side taps' pulses at low code differ from main's. | None needed at 1.1 times, where the lane bench measures 14 to 23 ps and the agreement is 0.8 to 7.9 % (CI run on c36b671). The pad's own step would give a delay free of the channel. | Watched |
| Capacitance tests in farads passed with a factor of 2 in the figure. | pytest.approx adds an absolute tolerance of 1e-12 unless one is given, and a capacitance in farads is smaller than that. | Every capacitance comparison in the return-loss and IBIS tests gives `abs=0`. | Fixed |
| At slow the I-V sweep found no operating point with the pad forced to -2.925 V, and gmin and source stepping gave no sweep. | A sweep that starts at the far end of the IBIS range starts with the ESD diodes hard on. | Each sweep starts at 2.0 V and runs down and up separately, and the halves are joined. | Fixed |
| pyibis-ami 10.1 dropped the `[Algorithmic Model]` block with a warning when its platform was `Linux_gcc_x86_64`. | Its parser expects 32 or 64 as the platform's last field. | The file names `Linux_gcc_64`, and the test requires a parse without warnings. | Fixed |
| A refused AMI_Init passed unseen, and a failed initialisation aborted the process with a double free. | pyibis-ami 10.1 ignores AMI_Init's return value, and its destructor closes a handle that a failed initialisation has already closed. | `leodub/ami.py` keeps the return value through a wrapper and makes a new model object for every initialisation. | Fixed |

## Corners

The lane bench at each corner in the CI run of `signoff run` on c36b671, with the redrawn output
stage's extraction at 1.1 times the first tap currents and every other block as schematic, and with
the codes that the trainer found on the model at that corner. Every corner compares serial bits 40
to 166.

| Corner | Codes (pre, main, post1, post2, post3) | Errors | Smallest sub-eye | Width | Model | AMI model | Way to the operating point |
|---|---|---|---|---|---|---|---|
| tt | -4, 15, 15, -13, -1 | 0 of 127 | 87.3 mV | 0.50 UI | 94.7 mV (8.5 %) | 92.0 mV (5.4 %) | 800 ns pseudo-transient at 100 ps steps |
| slow | -4, 15, 15, -14, -2 | 0 of 127 | 91.0 mV | 0.56 UI | 97.2 mV (6.9 %) | 95.0 mV (4.4 %) | 800 ns pseudo-transient at 100 ps steps |
| fast | -3, 15, 12, -13, -3 | 0 of 127 | 95.0 mV | 0.58 UI | 102.8 mV (8.3 %) | 102.5 mV (7.9 %) | 1.5 us pseudo-transient at 200 ps steps |
| cold | -1, 15, 11, -13, -1 | 0 of 127 | 91.8 mV | 0.57 UI | 93.3 mV (1.6 %) | 92.6 mV (0.8 %) | 1.5 us pseudo-transient at 1 ns steps |

On the first drawn stage, at the first currents (CI runs on bb53619 and bc3d842), the lane read
88.7, 70.2, 96.9 and 76.8 mV with the model 3.2 to 8.8 % away. The larger tap currents and the
faster predrivers raised the slow corner most.

Before the stage was drawn, on the schematic with rsil loads (CI run on aac0336), the lane read
81.1, 85.5, 87.2 and 76.2 mV. The slow corner lost most, because rppd's 55.4 ohm at slow gives
a fifth less swing than rsil's 70.9 ohm. The first lane (codes from a least-squares fit on
ideal-source pulses, 600 ns and 1 us pseudo-transients) read 64.1, 48.2, 64.5 and 44.7 mV, and
its model read 108 to 123 mV.

## CPU time per simulated bit

The first lane took 35 to 45 CPU minutes a corner, about 8 CPU s a simulated bit, with two 600 ns
pseudo-transients and every step capped at 2 ps. The lane transient now runs with a 5 ps step cap
and KLU, without the T line, from a DC-coupled bench clock. On the tt deck before the last circuit
changes, the 2 ps cap moved the eye by 0.11 mV (75.90 against 75.79 mV) and the far-end waveform
by 0.52 mV at worst. In the CI run on bb53619 the lane transient took 2.56 to 3.68 CPU s a
simulated bit, its pseudo-transient included, and the whole bench 1176 to 1421 CPU s a corner,
over the 1200 s aim at tt, slow and fast. In the CI run on bc3d842 the lane
transient took 2.39 to 3.42 CPU s a simulated bit and the whole bench 1104 to 1311
CPU s, over the aim at slow and fast. On aac0336, before the stage was drawn, the bench took
855 to 1156 s. In the CI run on c36b671, on the resized stage, the whole bench took 1212, 1173, 1336
and 1143 CPU s at tt, slow, fast and cold, of which the lane transient took 729, 681, 869 and 628 s
and the model's budget runs (timing, noise and DAC operating point) about 40 s. The lane bench has
run no budget since then, because its rows need only the eye's centre. In the CI run on 2c512b5
it took 1288, 1265, 1437 and 1195 CPU s, although every bench, unchanged ones among them, took 5 to
28 % more CPU in that run than in the run on c36b671, so CPU figures from one run to the next move
by about a tenth with the machine's state. In the CI run on f202187, with the trainer's tail rule
and averaged codes, the whole bench took 1374, 1356, 1520 and 1314 CPU s at tt, slow, fast and
cold, of which the lane transient took 855, 813, 1026 and 758 s (3.37, 3.19, 4.07 and 2.98 CPU s a
simulated bit), and in the CI run on a489b60 1352, 1342, 1477 and 1306 CPU s, over the 1200 s aim
at every corner. The extraction adds about 150 capacitors, many of them between nodes.

The clock path run inside the lane and capture benches now also uses KLU and a 5 ps step cap. On
the slow lane's clock deck it took 82 CPU s where the 2 ps cap without KLU took 177 s, and every
clock and data crossing moved by under 0.8 ps. KLU was tried on the taps bench's DC sweeps too, and
gave the same sweeps at tt for a quarter less CPU, but found no operating point at fast and at five
of nine crossings, so the taps bench keeps the default solver.

The taps bench took about 56 CPU s a mismatch sample, because it searched the operating point
from scratch 18 times and four more times in every code sweep, where a code bit first switched on.
Each search costs about 350 Newton iterations, against 5 to 10 for a point that follows on from the
last one, and a larger `itl2` only moved the failures later. The bench now runs the 128 side-tap
points as one DC sweep of a stepped source, with every code, sign and data level given by B-source
pwl tables. Each tap and sign runs its codes in Gray order, and rising lines are ramped over four
steps (ramped falls failed more often, so falls go in one step). The main tap at full code and the
operating points are solved alone, because following on between them failed more often than it
served, and `noopiter` with `gminfactor=100` makes the remaining searches cheaper. Every printed
figure is unchanged to the last digit at all four corners, at the nominal sample and at mismatch
sample 1. A sample now costs 21.6, 23.2, 29.3 and 29.2 CPU s at tt, slow, fast and cold, against
56.4, 68.6, 85.6 and 45.9 s. About 25 searches remain at fast and cold, where even an unchanged
point right after a search fails two or three times. KLU lost an operating point again at tt.

## Crossed corners

Each block's shortest bench ran once, outside CI, at crossings of the specification's ranges
(`make crossed`, configurations in `sweeps/`). Every block kept working wherever it ran. The clock
and data runs are on the schematic and were made before the faster predrivers were merged. The
output stage runs simulate the drawn stage's extraction with every other block as schematic.

Clock and data blocks:

| Crossing | MOS | HBT | res, cap | Temperature, VDD, VCC | cml_clock | cml_data | cmos_blocks | capture |
|---|---|---|---|---|---|---|---|---|
| ss_mos_bcs_hbt | ss | bcs | typical | 105 C, 1.14 V, 2.375 V | met, divider Vbc 0.255 V | 0 order errors, latch Vbc 0.320 V | 0 of 24 | 205 ps |
| ff_mos_wcs_hbt | ff | wcs | typical | -20 C, 1.26 V, 2.625 V | divider Vbc 0.307 V, missed | 0, 0.327 V | 0 of 24 | 232 ps |
| hot_low_supply | tt | typical | typical | 105 C, 1.14 V, 2.375 V | met, 0.266 V | 0, 0.318 V | 0 of 24 | 333 ps |
| cold_high_supply | tt | typical | typical | -20 C, 1.26 V, 2.625 V | met, 0.296 V | 0, 0.328 V | 0 of 24 | 305 ps |
| wcs_passives_fast_devices | ff | bcs | wcs | 27 C, 1.2 V, 2.5 V | divider Vbc 0.318 V, missed | 0, 0.354 V | 0 of 24 | 273 ps |
| bcs_passives_slow_devices | ss | wcs | bcs | 27 C, 1.2 V, 2.5 V | met, 0.242 V | no operating point | 0 of 24 | 298 ps |

The dividers left reset on the first ck10 edge after release and the ck625 duty cycle stayed
between 49.5 and 50.7 % at every crossing. The divider's Vbc misses come from the reset cascodes,
whose collectors swing with the rppd loads while the tail current follows the MOS corner. The
latch Vbc is the pending row `cml_latch_vbc`.

Output stage blocks (nominal, no mismatch), run again on the drawn stage with rppd loads
(`make crossed-taps` on commit c8119fa's output stage):

| Crossing | quad Vbc | quad Vce | predriver Vbc | settling | sg13_lv max | main swing | side span | worst step |
|---|---|---|---|---|---|---|---|---|
| ss MOS, bcs HBT, 27 C | 0.053 V | 1.687 V | 0.131 V | 97.4 % | 1.209 V | 512.8 mV | 0.3998 | 0.968 LSB |
| ff MOS, wcs HBT, 27 C | 0.069 V | 1.801 V | 0.207 V | 92.7 % | 1.217 V | 573.7 mV | 0.3985 | 0.945 LSB |
| tt, 105 C, low supply | 0.044 V | 1.662 V | 0.158 V | 94.7 % | 1.152 V | 525.8 mV | 0.3995 | 0.962 LSB |
| tt, -20 C, high supply | 0.065 V | 1.826 V | 0.209 V | 93.9 % | 1.273 V | 565.1 mV | 0.3986 | 0.944 LSB |
| ff, bcs, 105 C, low supply | 0.077 V | 1.609 V | 0.059 V | 97.4 % | 1.150 V | 534.3 mV | 0.3991 | 0.959 LSB |
| ss, wcs, -20 C, high supply | 0.041 V | 1.860 V | 0.269 V | 92.1 % | 1.273 V | 555.4 mV | 0.3994 | 0.957 LSB |
| wcs passives, ff and bcs devices, -20 C, high supply | 0.018 V | 1.968 V | 0.482 V, missed | 94.4 % | 1.282 V | 617.9 mV | 0.3974 | 0.921 LSB |
| wcs passives, ff and bcs devices, 105 C, low supply | -0.005 V | 1.797 V | 0.428 V, missed | 95.6 % | 1.160 V | 573.1 mV | 0.3990 | 0.967 LSB |
| bcs passives, ss and wcs devices, 105 C, low supply | 0.071 V | 1.534 V | -0.126 V | 94.0 % | 1.148 V | 469.0 mV | 0.3993 | 0.956 LSB |

The predriver misses are open in `signoff/pending` (crossed_corners), with the output stage row
above that records what was tried.

`make -j3 crossed` ran again on commit 748d18e, with the clocks on their real loads, cml_data on the
real clock path and the capture bench on the new capture phase, and with the output stage at 1.1
times the first tap currents (`sweeps/crossed-results.md` holds its tables). Every block kept
working where it ran, and the capture distance stayed at 187.2 ps or more. The predriver's Vbc now
reaches 0.575 V at wcs passives with ff and bcs devices, -20 C and high supply, 0.499 V at the same
crossing hot and low, and 0.351 V at ss and wcs devices, -20 C and high supply, because the faster
predrivers carry more current. The latch Vbc reads 0.302 to 0.372 V at four crossings, the divider
Vbc 0.307 and 0.317 V at two, and cml_data finds no operating point at ss MOS with bcs HBTs.

`make -j3 crossed` ran once more on commit 20a28e0, on the same circuits, while a whole CI run
shared the machine. Every figure repeated but one: the divider Vbc at wcs passives with fast devices
read 0.319 V, because cml_clock now steps at 2 ps above 0 C (CI time).

The hand-written decks cml_clock and cml_data now hold one line OPERATING_POINT, and
`benches/hand_deck.py` runs each with a ladder of pseudo-transient tries: the step each deck was
tuned on for the corner's temperature first (100 ps above 100 C, 200 ps below, over 20 ns), then
the other, then 50 ps, 100 ps and 200 ps over 40 ns and 20 ps. At the four locked corners the first
try served, and every figure of both benches equals the CI run on d153782's (`signoff sim` on
866770d, 40 figures of cml_clock and 17 of cml_data a corner). At ss_mos_bcs_hbt, where cml_data had
found no operating point, the first try failed and the second served: 0 order errors, latch Vbc
0.293 V, latch Vce 1.060 V and latch tail 0.693 V, all met (`signoff sim sweeps/crossed.toml
cml_data --corner ss_mos_bcs_hbt` on 866770d). The other crossings were not rerun.

## CMOS rank bench

The `cmos_rank` bench runs the whole 32-to-8 rank (level `cmos_rank`, eight `cmos_branch`
instances) behind a lane register of 32 kit flip-flops (sg13g2_dfrbp_1). Bench pulse sources drive
ck312 and ck625 with 80 ps edges through 100 ohm, rising together as in `cmos_blocks`, and the lane
register leaves reset between the first two ck312 edges. Each D input carries its lane of precoded
PRBS7 in the project's bit order, so output j carries serial bits j, j + 8, j + 16 and so on. Every
output drives a real lvl_up, and the shifters, their bias and the bench sources draw from supplies
of their own. `power_mw` is the average power of the one source that feeds the rank and its lane
register, taken over the compared UIs.

Each output is compared over 32 bits, the 8 half-words from the first load onward, so 256 bits
pass through the rank and the 127-bit PRBS7 pattern passes twice. The bench counts the transitions
that every latch-mux passes over the compared bits and fails if any of the 24 sees no rising or no
falling one. Lane j of a half-word leaves on the ck625 edge 2.4 ns after the ck312 edge that loads
it. Each bit is decided against VDD/2 at the middle of its UI, which the bench places from the
measured ck625 edges and the output's own median delay. A missing ck312 or ck625 edge, an output
that never switches or a sampling instant outside the record fails the bench.

The transient uses KLU and a 50 ps step cap. A Newton iteration costs about 27 ms on this deck, so
the lane's 5 ps cap would cost about 30 CPU minutes a corner. A run of the same deck at tt with a
5 ps cap (1823 CPU s) took the same decisions on all 1024 bits, and its mid-UI samples differed by
at most 0.25 mV, its output delays by 2.2 to 2.7 ps and its power by 0.45 %.

| Corner | errors | bits | power_mw | CPU s | Output delay after ck625 |
|---|---|---|---|---|---|
| tt | 0 | 256 | 1.067 | 145 | 206 to 222 ps |
| slow | 0 | 256 | 0.946 | 122 | 279 to 298 ps |
| fast | 0 | 256 | 1.212 | 157 | 155 to 167 ps |
| cold | 0 | 256 | 0.934 | 152 | 275 to 293 ps |

The figures come from the schematic, by `signoff sim signoff/leodub.toml cmos_rank --corner CORNER`
on the branch that made this change (commit 9ad7249). The bench compared 32 half-words (1024 bits)
until then, at 438 to 486 CPU s a corner, with the same errors and a power 0.4 % lower.

## Clocks on their real loads

Each lvl_down output drives the load it has in the product through a CMOS clock buffer inside the
cell. ck312 drives the 32 lane-register flip-flops (sg13g2_dfrbp_1 CLK), the 16 first-rank
latch-muxes and the logic's clock tree root, ck625 the 8 second-rank latch-muxes, and ck156 the
logic's input buffer. Earlier decks loaded ck312 with 4 flip-flops and 2 latch-muxes behind a
20 fF cell load, ck625 with one latch-mux, and left ck156 open.

### Loads

Where a deck does not simulate a load as transistors, `clocks.clock_loads` adds it as a capacitor,
so that the clock deck, the lane deck and the cmos_rank bench share one construction. The pin
figures are the largest over the corners, so the stand-in errs towards a late clock.

| Part | Figure | Source |
|---|---|---|
| sg13g2_dfrbp_1 CLK | 3.02 fF (2.80 typical, 2.61 slow) | kit Liberty, fast 1.32 V -40 C |
| cmos_mux2 ck | 25.15 fF | `mux_clock` bench in `sweeps/crossed.toml`, charge of one 50 ps edge, schematic |
| sg13g2_buf_16 A, the CTS root buffer on ck312 | 18.41 fF | kit Liberty, fast |
| sg13g2_buf_1 A, the input buffer on ck156 | 2.45 fF | kit Liberty, fast |
| wire | 0.2 fF/um | Metal3 at 0.2 um from the kit's LEF is 0.092 fF/um over substrate, doubled for neighbours |

The mux's ck input read 22.73 and 25.13 fF (rising and falling edge) at tt, 24.14 and 24.13 at
slow, 25.15 and 22.84 at fast and 22.22 and 24.44 at cold, about 2 CPU s a corner. The flow sets
no CTS buffer, and the CTS log of the CI run on f202187 names sg13g2_buf_16 as its root buffer. In
that run's routed netlist ck312 enters clkbuf_0_ck312 (sg13g2_buf_16) and ck156 an sg13g2_buf_1.
The wire estimate is 600 um for ck312 (250 um along the rank, 100 um of stubs, 250 um to the
logic's clock pin), 250 um for ck625 and 250 um for ck156.

| Clock | Whole load | Lane and clock decks add | cmos_rank adds |
|---|---|---|---|
| ck312 | 637.45 fF | 575.07 fF (4 flip-flops and 2 latch-muxes simulated) | 138.41 fF (root buffer and wire) |
| ck625 | 251.2 fF | 226.05 fF (1 latch-mux simulated) | 50 fF (wire) |
| ck156 | 52.45 fF | 52.45 fF | no ck156 |

`benches/cml_clock.sp` carries the whole loads as capacitors. The cmos_rank bench now takes ck625
and ck312 from two lvl_down cells on their own supplies and bias cell. Each is fed from a CML
source at the divider follower's levels (high at VCC - 0.9 V, 0.3 V swing, 50 ps edges, 50 ohm a
side), ck312 25 ps after ck625 as the ck312 divider follows ck625. The real divider chain is not
in that deck, because its 10 GHz clock would cap the 50 ps steps that keep the bench short.

`benches/cmos_blocks.sp` still drives its branch from pulse sources through 100 ohm, and carries
the rest of each clock's load beside them (575.07 fF on ck312 and 226.05 fF on ck625 for the
missing pins and wire). With those loads it made 0 errors in 24 bits at tt, slow, fast and cold
(schematic, `signoff sim signoff/leodub.toml cmos_blocks --corner CORNER`, runs `cb_CORNER`). A test
holds the load capacitors of cml_clock, cml_data and cmos_blocks to `clocks.stand_in_capacitance`.

### Buffer

The comparator drives four inverters (P and N width in um): 2/1, 8/4, 24/12 and 72/36. The last
stage has about 210 fF of input, so it sees a fan-out of 3 into ck312, and every stage before it
a fan-out of 3 to 4. ck625 and ck156 use the same cell and are faster. An rppd of 0.5 um by
6.5 um (R8) between the first and second pair adds a delay that moves little with the corner: 72
ps at tt, 78 ps at slow and 64 ps at fast in hand-run sizing decks of lvl_down alone, driven by a
CML pulse source into ck625's 251 fF (schematic). Without it, no ck1g25 phase gave the tree
150 ps at every corner (next section).

Smaller first pairs, a fan-out of 10 into the second pair and six stages were tried in the same
decks. The inverters' own delay grows about twice as fast at slow as at fast, so the best of
those left about 150 ps at slow and fast, against about 170 ps with R8.

### Capture phase

With the loaded clocks and the buffer without R8, the tree's first rank on the falling edge of the
master latch's ck1g25 (c1q) sat 72.7 ps from a branch transition at slow and 114.6 ps at cold.
Reading the same runs for the other three ck1g25 edges, the falling edge of the slave latch's
ck1g25 (c1) left 254, 263 and 104 ps at slow, tt and fast, so the branch data arrived too early
for it only at fast. The first rank now captures on that edge, with R8 moving the CMOS launch
later, and rank 2 captures on the falling ck2g5 edge so that its data keep their distance. The
`xtree` line of `spice/tx_core.spice` holds the wiring, and a test checks it against the ranks'
clocks that the benches time.

The table compares the CI run on f202187 (old lvl_down, partial loads), the loaded clocks before
the phase change (runs `cap_CORNER`) and the final design (runs `cap2_CORNER`), all from
`signoff sim sweeps/crossed.toml capture --corner CORNER` or its earlier equivalent, on the
schematic.

| Figure | Design | tt | slow | fast | cold |
|---|---|---|---|---|---|
| First ck312 edge (ns) | CI f202187 | 1.631 | 1.754 | 1.550 | 1.721 |
| | loaded, c1q falling | 1.732 | 1.895 | 1.625 | 1.858 |
| | final | 1.823 | 1.997 | 1.703 | 1.971 |
| capture_ps | CI f202187 | 356.8 | 193.6 | 226.9 | 229.7 |
| | loaded, c1q falling | 318.2 | 72.7 | 291.2 | 114.6 |
| | final | 336.8 | 173.7 | 166.9 | 200.0 |
| rank2_capture_ps | CI f202187 | 153.8 | 142.7 | 164.1 | 147.1 |
| | final | 152.1 | 137.2 | 163.2 | 144.9 |
| CPU s of the capture bench | CI f202187 | 293 | 273 | 345 | 347 |
| | final | 292 | 259 | 345 | 280 |

The tree_capture row asks for at least 150 ps, so the final design leaves 17 ps at fast and 24 ps at
slow.
The same bench at two crossings gave 195.1 ps at ss_mos_bcs_hbt (273 CPU s) and 187.2 ps at
ff_mos_wcs_hbt (332 CPU s), with rank 2 at 151.3 and 149.8 ps. The other four crossings were not
rerun.

The lane bench now prints the same figures from its own transient, so tree_capture reads
`lane.capture_ps` and the capture bench stays only in `sweeps/crossed.toml` for `make crossed`.
The lane deck saves the two ranks' clocks, tree input 0 and the first rank's output 0 for it, at
no extra ngspice run. Its clock run still runs without the tree to place the bench inputs. Since
the first rank now loads c1, which also clocks the ck625 divider, that run's first ck312 edge at
slow came 42 ps before the lane's (1.955 against 1.997 ns), and the bench inputs with it.

| Lane at slow, run `lane_slow` (extracted output stage, other blocks schematic) | Figure |
|---|---|
| PRBS7 errors over 127 compared bits | 0 |
| capture_ps | 173.2 |
| rank2_capture_ps | 137.6 |
| branch_capture_ps | 359.6 |
| First ck312 edge | 1.997 ns |
| Eye height and width | 85.04 mV, 0.54 UI |
| Latency | 4.154 ns |
| Power | 402.6 mW |
| CPU s of the bench | 1294 (778 of them in the lane transient) |

### lvl_down figures

From `signoff sim signoff/leodub.toml cml_clock --corner CORNER` (runs `clock2_CORNER`, schematic,
whole loads as capacitors). Delays run from the crossing of lvl_down's CML input to its loaded
output at VDD/2, on rising edges.

| Figure | tt | slow | fast | cold |
|---|---|---|---|---|
| ck625 duty cycle (%) | 50.57 | 49.67 | 51.01 | 49.61 |
| ck312 duty cycle (%) | 50.27 | 49.91 | 50.50 | 49.80 |
| ck625 delay (ps) | 400.8 | 519.3 | 319.4 | 520.8 |
| ck312 delay (ps) | 419.9 | 546.1 | 333.5 | 545.5 |
| ck156 delay (ps) | 388.0 | 501.4 | 310.0 | 505.2 |
| ck156 rising edge after ck312's (ps) | -13.9 | -21.1 | -9.6 | -19.4 |
| ngspice analysis time (s) | 205.4 | 125.9 | 190.4 | 206.9 |

The CI run on f202187, with 50 fF on each output, gave a ck625 delay of 249.5, 332.2, 195.8 and
323.6 ps and a ck625 duty cycle of 50.28, 49.56, 50.73 and 49.36 % at tt, slow, fast and cold.
ck156 now rises slightly before ck312, well inside the 0.4 ns that the flow's constraints allow
ck156 after ck312. At tt each lvl_down draws from VDD 0.692 mA on ck625, 0.534 mA on ck312 and
0.254 mA on ck156, against 0.232 mA a cell with the earlier 50 fF loads. The three together add
about 0.94 mW, or 0.09 pJ/bit at 10 Gb/s. VCC stays at 0.645 mA a cell.

### CMOS rank with lvl_down

From `signoff sim signoff/leodub.toml cmos_rank --corner CORNER` (runs `rank_tt` and `rank_slow`,
schematic). At tt the outputs leave ck625 about 17 ps sooner than they did behind the earlier
80 ps pulse sources through 100 ohm (206 to 222 ps).

| Corner | errors | bits | power_mw | CPU s | Output delay after ck625 |
|---|---|---|---|---|---|
| tt | 0 | 256 | 1.069 | 231 | 189 to 205 ps |
| slow | 0 | 256 | 0.948 | 227 | 266 to 288 ps |

The fast and cold corners were not run here.

## Bit rate and the eye scan

The bit rate is set once, in `leodub/rate.py` (`BIT_RATE`, with `UNIT` and `NYQUIST_HZ` derived
from it), and the model, clocks, logic, plots, AMI, rank, lane and block runs take the unit
interval from there. The bench clock's start and the tap step's place half a UI from its edges
follow it, and `benches/make_tap_headroom.py` writes its PWL times from it (the regenerated
`benches/tap_headroom.sp` is unchanged at 10 Gb/s). The channel keeps the specification's loss
point of 16 dB at 5 GHz whatever the rate, so a clock-rate margin run sees the same line. The IBIS
stimulus edge (`RISE_AT`, 100 ps) is a lead-in before the edge, not a bit, and stays as it is.

The hand-written cml_clock and cml_data decks include `build/rate.spice`, which `make` writes from
`leodub/rate.py` before anything simulates, and write their clock sines, data PWL times and delay,
stop times, current windows and sampling points in `unit` or `bit_rate`. The 1 ns reset release,
the pseudo-transients, the step caps and the 2 ps sampling grid stay literal. `signoff sim
signoff/leodub.toml cml_clock` at tt and slow and the same for cml_data at tt printed every figure
and waveform identically before and after the change, and only the analysis time moved.

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The eye scan refused any unit interval that is not a whole number of picoseconds. | The scan stepped 1 ps from -UI/2, so at 100.5025 ps (9.95 GHz) its 101 steps covered 101 ps, and the check allowed half a step either way only by chance. | `measure.scan_phases` takes the fewest equal steps of at most the asked step across exactly one UI (101 steps of 0.995 ps at 100.5025 ps), and `eye_opening` holds a scan to one UI within 1e-6. The model's phase scans use the same phases. | Fixed |

## Lane and model bench CPU

The CI run on f202187 spent 312.5 CPU minutes. Its lane bench took 1374, 1356, 1520 and 1314 CPU s
at tt, slow, fast and cold, of which the lane transient took 855, 813, 1026 and 758 s, the five tap
step runs 405, 426, 305 and 430 s and the clock run 96, 88, 118 and 115 s. The model bench took 458,
496, 378 and 496 s, about 85 % of it in the same five tap step runs. Every lane figure below comes
from the extracted output stage and every other block's schematic.

### Operating-point tries by corner

In that CI run the lane deck found its operating point by the 100 ps, 800 ns pseudo-transient at
tt and slow (after the 1 ns steps failed), by 200 ps and 1500 ns at fast (after both others
failed) and by 1 ns and 1500 ns at cold. The tap decks took the 1 ns pseudo-transient at tt and
cold and the seeded Newton solve at slow and fast, and the clock run its second way, 40 ns at
200 ps, at fast. The failed tries cost 5, 12, 62 and 0 CPU s of the lane bench and 0, 8, 8 and 0 s
of the model bench. Each ladder now starts with the try that served its corner (`LANE_FIRST`,
`STEP_FIRST` and the clock run's `FIRST_WAY`) and keeps the others behind it, so a crossing still
tries them all. The seed pseudo-transient (100 ps, 20 ns) and the rank bench's Newton iteration
served at every corner and stay first. The lane bench's span study, a model search with no
ngspice run, now runs in the model bench only.

### Pseudo-transient length

The lane deck's pseudo-transient was measured on the slow lane deck of the CI run, stopped right
after its operating point (far-end level, against -230.95 mV after the 800 ns one):

| Pseudo-transient | CPU s | Far end (mV) | Off the 800 ns one (mV) |
|---|---|---|---|
| 100 ps, 200 ns | 164.5 | -228.43 | +2.52 |
| 100 ps, 400 ns | 251.5 | -230.05 | +0.89 |
| 200 ps, 600 ns | failed after 26.5 | | |

The level settles with a time constant of about 215 ns, which puts 600 ns at 0.25 mV from 800 ns
and 800 ns at 0.16 mV from DC. At fast, 200 ps and 600 ns took 242.9 CPU s and left the far end
0.47 mV from the CI run's 1500 ns one. The lane now runs 600 ns at 100 ps (tt, slow) and at 200 ps
(fast), and keeps 1 ns and 1500 ns at cold. An offset at the start of the run stays through its
25 ns, and a constant far-end offset moves the magnitude sub-eye by up to twice its size.

The tap decks' 1500 ns pseudo-transient at 1 ns steps costs little. On the tt main-tap deck of the
CI run, 600 ns took 74.4 CPU s against 80.3 s in that run, and the far end started 0.45 mV off and
drifted 0.03 mV over the run, which the held level takes out of the step. The tap decks now run
600 ns, and in the tt and cold runs below every tap's held level sat 0.3 to 0.9 mV from the
operating point's, against the 5 mV that the bench allows. The cold lane deck's 1 ns, 1500 ns pseudo-transient was not shortened, because no shorter
one was measured there.

### Tap step length and step cap

A tap step run ended 3 ns after the flight delay. The model took the same CI step runs cut at 1,
1.5 and 2 ns after the flight delay, with the trained codes held, and gave these figures against
the CI lane's far end (model only, no new ngspice run):

| Corner | Model eye over the lane's bits, 3 ns / 1 ns (mV) | AMI eye, 3 ns / 1 ns (mV) | Peak-distortion eye, 3 ns / 1 ns (mV) |
|---|---|---|---|
| tt | 105.90 / 105.78 | 103.26 / 103.08 | 40.25 / 40.26 |
| slow | 94.16 / 93.99 | 90.51 / 90.60 | 44.36 / 44.43 |
| fast | 110.70 / 110.70 | 108.28 / 108.58 | 61.69 / 61.69 |
| cold | 97.94 / 97.94 | 97.48 / 96.90 | 50.52 / 50.52 |

The runs now end 1 ns after the flight delay. Runs cut at 1.5 and 2 ns gave figures within the
same spread. The AMI model extends the main tap's step alone, which is why it moves most.

Note that the trainer does not hold its codes through changes this small. Run on the same tt
cursors cut at 2, 1.5 or 1 ns, it ended at -4, 15, 14, -11, -4 (31.49 mV of peak-distortion eye)
where the 3 ns cursors gave -3, 15, 15, -12, -5 (40.25 mV). Every figure taken at the trained
codes can therefore move by several millivolts from one run to the next, so the comparisons above
hold the codes, and the lane runs below are compared with the model at their own codes.

The 5 ps step cap stays. With a 10 ps cap the 1 ns tap step runs took 14 to 18 CPU s at fast and
33 to 55 s at slow, against 16 to 26 and 39 to 52 s with 5 ps (the model runs below). Against the
3 ns runs at 5 ps, at the same codes, they moved the model's eye over the lane's bits by 0.80 mV at
fast and the AMI eye by 2.4 mV at slow, where the 1 ns cut alone moved them by 0.00 and 0.09 mV,
and the trainer found other codes at both corners (lane bench with the 10 ps cap, stopped after
its tap steps). The fast lane deck with a 10 ps cap stopped with "timestep too small" at the output
quad 28 ps into the transient.

### Results

The lane bench was run with `signoff sim signoff/leodub.toml lane --corner CORNER` and the model
bench with `... model --corner CORNER`, one thread a run, on the branch that made these changes.
The slow and fast lane runs (run folders `lane_slow_a`, `lane_fast_a`) had the new ladders and the
600 ns lane pseudo-transient but still the 3 ns tap steps, so their trainer found the CI run's
codes. With the 1 ns tap steps the model runs' trainer found -2, 15, 10, -12, -3 at slow and -1,
15, 13, -14, -5 at fast, and no lane run at those codes has been made. Their bench CPU with 1 ns
tap steps is the run's CPU less its tap steps plus those of the model run at the same corner,
marked (derived). The tt and cold lane runs (`lane_tt_c`, `lane_cold_c`) and
the model runs had every change.

| Bench, corner | CPU s, CI run on f202187 | CPU s now | Tap steps and seeds, then and now | Lane transient, then and now |
|---|---|---|---|---|
| lane, tt | 1374 | 1236 | 405, 300 | 855, 824 |
| lane, slow | 1356 | 1204, 1144 (derived) | 426, 379 (3 ns), 319 (1 ns) | 813, 750 |
| lane, fast | 1520 | 1261, 1163 (derived) | 305, 302 (3 ns), 204 (1 ns) | 1026, 876 |
| lane, cold | 1314 | 1189 | 430, 307 | 758, 753 |
| model, tt | 458 | 376 | 404, 317 | |
| model, slow | 496 | 380 | 434, 319 | |
| model, fast | 378 | 258 | 312, 204 | |
| model, cold | 496 | 390 | 441, 329 | |

Over the four corners the lane bench comes to about 4732 CPU s against 5564 and the model bench to
1404 s against 1828, about 21 CPU minutes less in all. That leaves CI near 290 CPU minutes, well
over the 180-minute aim, and the lane over its own 1200 s at tt.

| Lane figure | tt | slow | fast | cold |
|---|---|---|---|---|
| Trained codes | -5, 15, 15, -13, -3 | -4, 15, 15, -12, -6 | -2, 15, 13, -14, -4 | -3, 15, 10, -13, -2 |
| Errors over 127 bits | 0 | 0 | 0 | 0 |
| Sub-eye height (mV), CI run on f202187 | 93.47 | 84.96 | 101.18 | 93.93 |
| Sub-eye height (mV) now | 92.67 | 85.43 | 102.07 | 91.45 |
| Sub-eye width (UI) now | 0.56 | 0.55 | 0.59 | 0.59 |
| Model against the lane (%), then and now | 13.3, 12.6 | 10.8, 10.2 | 9.4, 8.5 | 4.3, 3.3 |
| AMI model against the lane (%), then and now | 10.5, 9.9 | 6.5, 5.9 | 7.0, 6.1 | 3.8, 6.1 |

At slow and fast the trainer found the CI run's codes, and the model's eye over the lane's bits
was the same to 0.01 mV (94.16 and 110.70 mV). The lane's eye rose by 0.47 mV at slow and by
0.89 mV at fast. Its far end started 0.25 mV (slow) and 0.47 mV (fast) above the CI run's and held
that offset through the run, which accounts for the change. At tt and cold the trainer found other
codes, so their figures move with the codes. The model bench's eye at slow, at its own codes, is
38.27 mV and 0.28 UI against 34.36 mV and 0.24 UI in the CI run, both below the 40 mV and 0.3 UI
rows, which stand open. The CPU figures of one run move by about a tenth with
the machine's load (the clock run, whose deck did not change, took 59 to 117 CPU s), and these runs
shared the machine with other work.

## Tails that track the reference

Every tail in the product is still a plain sg13_lv_nmos at L = 0.5 um on one line, vbn, from a
1:10 NMOS mirror, an 80:86 PMOS mirror and a 50u/0.5u diode. Nothing holds a tail's Vds at the
diode's, so the tails move with the MOS corner, temperature and supply (the figures in brackets
below). Three designs that track the reference have been built on development trees and measured, and
none is in the product yet. The third meets the tail_deviation row at the four corners and the six
crossings in the bias bench, but on the whole slice it broke rows that the plain mirror meets (Third
design: follower-driven replica lines). `tail_tracking` in `signoff/pending` says why.

### First design: cascoded tails

Every tail was the reference's own unit finger (5u/0.5u) under a cascode of twice its width, with
the cascode gate from an rhigh divider in each cell and a 0.5 mA source follower driving vbn. Over
the four corners and six crossings every changed tail stayed within 3 % of its multiple of Iref and
tap_pre_vbc held at 0.282 V at the crossing of ff MOS, bcs HBT, wcs passives, -20 C and high supply.
It was not merged: iref sat near 1.2 V at slow, above VDD, which only an ideal bench source can
drive, the follower cost about 9.6 mW, lvl_down's comparator tail read 19 to 80 % low with its
clock held, and cml_data read a latch Vbc of 0.312 V at slow with every tail at its full current.

### Second design: replica-biased lines

The tails stay plain fingers with no cascode. The bias cell gives each class of tail a line of its
own, and each line is the output of an amplifier that holds a reference finger's drain at a replica
of its class's tail node while the finger carries an exact copy of Iref. lvl_down's comparator tail
got a bias pin of its own (vbc), and every deck and hierarchy level carried the five lines.

| Line | Tails (pin) | Replica of the tail node | Reference finger |
|---|---|---|---|
| vb_latch | cml_latch, cml_sel, cml_div2 (vbn) | the latch's follower and an Nx=1 clock device from vcc, with a density resistor | 5u/0.5u at Iref |
| vb_pre | tap_pre (vbn) | tap_pre's follower and divider at full size and an Nx=2 pair device, with a density resistor | 5u/0.5u at Iref |
| vb_dac | tap_dac bits (vbn) | the predriver's high level, an npn13G2v quad device and the sign switch at its drop | one 7.34u/0.5u DAC finger at 1.468 Iref |
| vb_clock | clk_in, lvl_down's preamplifier (vbn) | clk_in's vbf diode and an Nx=2 device at 1/20 of its current | 5u/0.5u at Iref |
| vb_cmos | lvl_up (vbn), lvl_down's comparator (vbc) | an NMOS from vdd, denser than lvl_up's pair device | 5u/0.5u at Iref |

Iref enters a unit finger under a low-voltage cascode (40u/1u), so iref sits at one unit Vgs, 0.48
to 0.59 V, at least 0.55 V under VDD at every corner and crossing. A four-unit copy under the same
cascode feeds a wide-swing cascoded mirror of sg13_hv_pmos on vcc (40u/1u, copies 10u/1u), because
the latch and clock references sit at 0.55 to 1.1 V, which a cascoded mirror under VDD = 1.14 V
cannot reach. That departs from the specification's sg13_lv bias. An hv NMOS limiter in each branch
(40u/0.5u, gate at 0.8 vcc) keeps the reference drain under about 1.15 V while its line is low.
Each amplifier is a 4 uA PMOS-input pair on vdd whose output is the line, so the line's gate load is
the dominant pole, and the latch and clock amplifiers read their inputs through matched NMOS
followers (4u/1u). The replicas take their current from Iref, not from their own lines, so no loop
can rest with its line off. lvl_down's comparator input dividers moved from 0.47 to 0.66, which
lifts its tail from 0.15 V to 0.33 V at tt with its inputs balanced, where its current matters. At
tt the cell drew 2.13 mA from vcc and 0.29 mA from vdd.

A bias bench held the bias cell with one cell of each class in its working state and its real next
stage (clk_in into a cml_div2, lvl_up into a tree latch, a cml_sel and a flip-flop latch on ck10,
lvl_down with balanced inputs on ck312's load, all five predrivers and tail DACs at full code on the
drawn output stage and pads), and the rest of each line's gate load as capacitance at 23 fF a unit.
It printed every tail against its multiple of Iref and `tail_deviation_pct`, the largest deviation,
for a row `tail_deviation` of at most 3 %. The row and the bench come into the product with the
lines.

Worst deviation of each class from its multiple of Iref in percent, the replica-biased lines first
and the product's plain mirror in brackets (none where it found no operating point), from that bench
on the schematic cells with the drawn output stage's extraction, `signoff sim` at the corners and at
the crossings of `sweeps/crossed.toml`, on the development tree:

| Run | latch | pre | dac | clock | cmos | tail_deviation_pct |
|---|---|---|---|---|---|---|
| tt | +1.6 (+12.0) | -0.0 (+1.0) | +2.1 (+8.8) | +5.1 (+18.4) | +4.1 (-25.2) | 5.10 (25.22) |
| slow | -1.3 (+3.0) | -1.9 (-7.4) | -1.1 (-3.1) | -4.6 (+8.1) | -9.6 (-47.6) | 9.58 (47.62) |
| fast | +3.5 (none) | +1.1 (none) | +3.0 (none) | +7.3 (none) | +4.2 (none) | 7.28 (none) |
| cold | +1.7 (-4.3) | -0.3 (-12.3) | -3.2 (-3.4) | +6.6 (+6.9) | -6.1 (-48.6) | 6.61 (48.58) |
| ss_mos_bcs_hbt | -0.7 (none) | -0.8 (none) | +2.2 (none) | -7.5 (none) | -8.5 (none) | 8.48 (none) |
| ff_mos_wcs_hbt | +2.9 (none) | +0.3 (none) | +2.3 (none) | +7.1 (none) | +4.2 (none) | 7.05 (none) |
| hot_low_supply | +1.9 (+9.2) | -1.2 (-2.2) | +1.5 (+4.1) | +4.4 (+14.2) | -5.0 (-34.5) | 5.01 (34.52) |
| cold_high_supply | +2.0 (+16.4) | +0.9 (+5.6) | +2.8 (+13.6) | +5.8 (+23.3) | +4.3 (-16.9) | 5.77 (23.26) |
| wcs_passives_fast_devices | +3.5 (+18.6) | +1.4 (+8.7) | -1.3 (+9.5) | +6.7 (+25.1) | +4.2 (-16.8) | 6.75 (25.08) |
| bcs_passives_slow_devices | -1.4 (+5.6) | -1.7 (-7.0) | +2.9 (+4.1) | -4.8 (+12.0) | +4.1 (-33.2) | 4.84 (33.22) |

Current of one tail of each kind in mA, from the same runs:

| Run | latch unit (mA) | pre tail (mA) | DAC main LSB (mA) | clk_in first tail (mA) | lvl_down preamp (mA) | lvl_up (mA) | lvl_down comparator (mA) |
|---|---|---|---|---|---|---|---|
| tt | 1.007 (1.110) | 4.300 (4.345) | 0.750 (0.798) | 2.102 (2.368) | 0.385 (0.436) | 0.833 (0.828) | 0.291 (0.224) |
| slow | 0.995 (1.020) | 4.218 (3.982) | 0.733 (0.715) | 2.051 (2.162) | 0.382 (0.403) | 0.836 (0.752) | 0.271 (0.157) |
| fast | 1.028 (none) | 4.348 (none) | 0.756 (none) | 2.146 (none) | 0.392 (none) | 0.833 (none) | 0.296 (none) |
| cold | 1.006 (0.966) | 4.289 (3.773) | 0.727 (0.717) | 2.132 (2.139) | 0.375 (0.376) | 0.837 (0.731) | 0.282 (0.154) |
| ss_mos_bcs_hbt | 0.999 (none) | 4.264 (none) | 0.750 (none) | 1.982 (none) | 0.370 (none) | 0.837 (none) | 0.275 (none) |
| ff_mos_wcs_hbt | 1.020 (none) | 4.312 (none) | 0.751 (none) | 2.141 (none) | 0.390 (none) | 0.834 (none) | 0.295 (none) |
| hot_low_supply | 1.011 (1.083) | 4.250 (4.206) | 0.745 (0.764) | 2.087 (2.284) | 0.389 (0.427) | 0.834 (0.806) | 0.285 (0.196) |
| cold_high_supply | 1.013 (1.154) | 4.338 (4.540) | 0.754 (0.834) | 2.115 (2.465) | 0.386 (0.453) | 0.835 (0.857) | 0.294 (0.249) |
| wcs_passives_fast_devices | 1.027 (1.177) | 4.360 (4.674) | 0.733 (0.804) | 2.135 (2.502) | 0.392 (0.462) | 0.833 (0.885) | 0.292 (0.250) |
| bcs_passives_slow_devices | 0.995 (1.046) | 4.228 (3.998) | 0.755 (0.764) | 2.080 (2.241) | 0.381 (0.411) | 0.833 (0.775) | 0.288 (0.200) |

The predriver, latch and DAC classes stay within 1.9, 3.5 and 3.2 % everywhere. The clock class
misses 3 % at every corner and crossing (4.4 to 7.5 %) and the CMOS class at every one (4.1 to
9.6 %). A 5u/0.5u finger gains about 3 % of current per 100 mV of Vds near 0.5 V at tt, and 20u/2u
still about 2 %, so a longer tail does not fix a shared line.

A 5 % step on Iref at tt overshot by 3.3 to 7.6 % on the latch, DAC and CMOS lines, 18 % on vb_pre
and 49 % on vb_clock, a phase margin near 25 degrees on the clock line. From all-off, with every
bench source and Iref ramped from 0 in 1 ns and no pseudo-transient, each line came within 2 mV of
its level at 300 ns only after these times:

| Corner | vb_latch | vb_pre | vb_dac | vb_clock | vb_cmos |
|---|---|---|---|---|---|
| tt | 139.5 ns | 49.4 ns | 76.1 ns | 128.5 ns | 68.0 ns |
| slow | not within 300 ns | 98.8 ns | 181.9 ns | not within 300 ns | 112.9 ns |
| fast | 104.6 ns | 84.2 ns | 66.5 ns | 93.4 ns | 83.6 ns |
| cold | not within 300 ns | 127.2 ns | 215.3 ns | 201.0 ns | 164.0 ns |

At 20 ns, where the block benches take their operating point, the lines stood at 0.06 to 0.35 V
against 0.53 to 0.58 V. With every deck wired to the lines, `signoff sim` of cml_clock at tt and slow
found the ck10 edge after the reset release and then no divided edge in its 14 ns run, and the lane
at tt stopped with "ck312 does not toggle after reset release". cmos_blocks at tt gave 0 errors over
24 bits.

### Failures met

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The first draft's tails read 0.2 to 30 % of their multiples, and the old bias 0.978 mA a latch where it carries 1.110 mA. | The operating point after a 20 ns pseudo-transient is the state at 20 ns, and the lines were still charging. | The bench runs 1 us. | Fixed |
| The PMOS copies carried 41 uA. | Two stacked hv PMOS diodes drop about 2.4 V, which left the cascode's drain at 0.06 V. | A wide-swing cascode, its gate two hv diodes under vcc. | Fixed |
| Replicas fed from their own line held the loops off. | A replica with no current sits high, so its amplifier drives the line down, which is a second stable state. | The replicas take their current from Iref. | Fixed |
| The latch copy carried 89.5 uA. | The limiter's gate at 0.7 vcc left it saturated, and the cascode above it went to triode. | vlim at 0.8 vcc and a 40 um limiter. | Fixed |
| The latch and clock loops did not balance at tt. | An NMOS pair's tail node sits one Vgs under a 0.78 V input, within 50 mV of the 0.51 V line. | PMOS-input amplifiers behind matched NMOS followers. | Fixed |
| The tail DAC's bits read 7 to 19 % over their width share of a 5 um unit, whatever the line. | A 7.34 um finger carries 6.7 % more than 1.468 units at the same bias. | The DAC's reference is one 7.34 um finger at 1.468 Iref. | Fixed |
| lvl_down's comparator tail carried 28 % less than 3 units with its inputs balanced. | Its pair put the tail at 0.15 V, in triode. | The dividers lifted to 0.66, the tail at 0.33 V. Its PMOS load leaves no more room under VDD, so it still reads 3 to 10 % low. | Open (CMOS class) |
| On one line, clk_in's first tail reads up to 7.3 % high and lvl_down's preamplifier tail up to 7.5 % low. | Their tail nodes sit 0.38 V apart (1.08 and 0.70 V at tt), and a unit finger gains about 2.3 % per 100 mV there. | None in this change: clk_in's input stage needs a line of its own or a lower input common mode. | Open (clock class) |
| A 5 % step on Iref overshoots by 49 % on vb_clock and 18 % on vb_pre. | Those lines carry about 5 pF of gate, too little for the line to be the loop's dominant pole. | 16 pF of MOS gate on vb_clock and 4 pF on vb_pre cut the overshoot to 8 and 4 %, but the bench then found no operating point at slow, fast and three crossings (tt, cold and one crossing served), so the decoupling was taken out again. | Open |
| The pseudo-transient failed at 105 C with 1 ns steps. The old bias found no operating point at fast, ss_mos_bcs_hbt and ff_mos_wcs_hbt, at 1 ns or 100 ps steps. | Not found. | 100 ps steps at 105 C. The old bias's figures are missing where it found none. | Worked round |
| From all-off, the lines settle within 2 mV only after 49 ns (vb_pre) to 139 ns (vb_latch). | A 4 uA amplifier slews a line of up to 18 pF, and the boosts stop short of the final level. | None yet: a class-AB output stage or a pre-charge to the plain mirror's level would be the next step. | Open |
| With every deck wired to the five lines, cml_clock's dividers never leave their reset state at tt or slow. The ck10 edge after the reset release is found, but no ck5 edge, so every clock row goes unmeasured. | The bench finds its operating point by a 20 ns pseudo-transient, and the lines need 49 to 139 ns from all-off. | A faster line (below). | Open |
| The bias bench at slow later found no operating point ("Timestep too small" in the extracted stage's quad device xout.xq2c, 100 ps steps). | Not found. The same bench gave the slow figures above before the latch replica's resistor and the bench's step were last changed. | None yet. | Open |

The next design needs lines that start close to their level within a few ns: a follower-driven
diode copy of the reference with the amplifier trimming only its drain level, and a start-up that
brings that copy up at once. Worked by hand, a source follower inside each loop with the dominant
pole moved to the amplifier's node does not reach it, because the amplifier sees its line through
the reference finger's drain, whose gain multiplies the loop gain, so the compensation must carry it
and the 4 uA amplifier slews it slowly. No loop-gain run gave a credible phase margin (voltage
injection read a flat 2.9 dB below 1 MHz on vb_clock, and a 1 MH inductor break read -59 dB at 10 Hz,
likely held at its start level through the pseudo-transient). The clock and CMOS classes need a line
for each tail node or cascoded tails there, which only the latch, selector and divider tails must
not have.

### Third design: follower-driven replica lines

Built on the development branch `track` (a8c4349, then 8de0808), not merged. The bias cell gives six
lines, one for each tail node the slice has. Each line is the source of an hv NMOS follower from vcc
whose gate is a node a_* that an exact copy of Iref feeds. Under a_* sits the replica of the class's
tail device (an HBT, or an lv NMOS pair device under an HBT cascode), and under that a reference
finger whose gate is the line. The loop settles where the finger carries the copy with its drain at
the replica of the tails' node, so each tail sees the finger's Vgs at its own Vds. The follower keeps
the line low-impedance (by hand, a pole of 100 to 400 MHz with the line's gate), and a MIM capacitor
of about 0.3 to 0.7 pF on a_* is the dominant pole. No amplifier and no cascode in any tail.

| Line | Tails | Replica under a_* | Reference finger | Follower and load |
|---|---|---|---|---|
| vb_latch | cml_latch, cml_sel, cml_div2, lvl_down's preamplifier | npn13G2 Nx=1 at the clock-high level (vcc less an Nx=1 diode on 10 um of rhigh), then 1 um x 6.3 um of rppd | 5u/0.5u at Iref | 200u/0.45u, 10 fingers, on 4 um x 4 um of rppd (2 mA), 18 um MIM on a_latch |
| vb_clock | clk_in's two tails | clk_in's vbf diode and 15.7 um resistor, npn13G2 Nx=2, 1 um x 3.7 um of rppd | 5u/0.5u at Iref | 20u/0.45u on 1 um x 10 um (0.2 mA), 14 um MIM |
| vb_pre | tap_pre | tap_pre's follower and level shift (Nx=1 diode, 0.5 um x 1.62 um rppd, 1 um x 2.96 um rhigh), npn13G2 Nx=2, 1 um x 6.7 um of rppd | 5u/0.5u at Iref | 50u/0.45u on 2 um x 8 um (0.5 mA), 22 um MIM |
| vb_dac | the tail DACs and their bleeds | the predriver's high level (0.5 um x 21 um of rppd, an Nx=2 pair device and 1 um x 3 um on a vb_pre finger), npn13G2v Nx=1 El=2.5, the sign switch 5.35u/0.13u at vdd | 7.34u/0.5u at 1.468 Iref | 50u/0.45u on 2 um x 8 um, 22 um MIM |
| vb_cmos | lvl_up | npn13G2 Nx=1 on vk = 0.72 vcc (rhigh 28 um and 72 um), lvl_up's pair device 3u/0.13u with its gate at vdd | 5u/0.5u at Iref | 20u/0.45u on 1 um x 10 um, 14 um MIM |
| vb_cmp | lvl_down's comparator | one preamplifier half and divider at one unit (rppd 2x3.6, 0.5x6.2, 0.5x17.5 and 0.5x34 um, the unit from Iref under the reference's cascode), the comparator's PMOS load 4u/0.13u at its current, an Nx=1 diode over it, npn13G2 Nx=1, the pair device 4u/0.13u (2 fingers) in triode as the real one | 15u/0.5u (3 fingers) at 3 Iref | 20u/0.45u on 1 um x 10 um, 14 um MIM |

The copies come from an hv PMOS mirror on vcc at L = 3 um (diode 240 um, 8 fingers, at 0.8 mA from an
eight-unit copy of the reference under its own low-voltage cascode; copies 30 um a unit), because
the a_* nodes sit at 1.3 to 1.7 V. The cascode gate takes 60 uA through 3 um of rhigh into a 6u/5u
diode, and the limiter's gate sits at 0.8 vcc on 4.6 um and 18.6 um of rhigh. iref sits at one unit
Vgs, 0.48 to 0.59 V, at least 0.55 V under VDD.

Two cells change with it. lvl_down's preamplifier moves to vb_latch, because its tail node (0.70 V at
tt with its inputs balanced) sits within 0.07 V of the latch tails' (0.74 to 0.77 V) and 0.38 V under
clk_in's first tail, and its comparator takes a line of its own (pin vbc). clk_in's first tail gets
4 um x 2 um of rppd in series (about 130 ohm), which brings its device from 1.08 V to the second
tail's 0.8 V of Vds, so one replica serves both. Every deck, hierarchy level and Python bench carries
the six lines, and the block decks' pseudo-transients run 40 ns where they ran 20 ns or 10 ns.

Bias bench (`signoff sim signoff/leodub.toml bias --corner CORNER` and `signoff sim sweeps/crossed.toml
bias --corner CROSSING` on 8de0808, schematic cells and the drawn output stage's extraction), worst
deviation of each class from its multiple of Iref in percent:

| Run | latch | pre | dac | clock | cmos | cmp | tail_deviation_pct |
|---|---|---|---|---|---|---|---|
| tt | +1.60 | +1.01 | -0.40 | +0.54 | +1.10 | +0.81 | 1.60 |
| slow | -2.08 | -1.53 | -2.37 | -2.13 | -0.08 | -1.19 | 2.37 |
| fast | +2.16 | +2.19 | +0.89 | +1.16 | +1.46 | +1.27 | 2.19 |
| cold | +2.14 | +1.09 | -2.72 | +1.28 | +0.78 | +2.18 | 2.72 |
| ss_mos_bcs_hbt | -2.46 | -0.86 | -1.67 | -2.21 | -0.37 | -2.09 | 2.46 |
| ff_mos_wcs_hbt | +2.39 | +1.50 | +0.89 | +1.25 | +1.69 | +1.65 | 2.39 |
| hot_low_supply | -1.60 | -0.44 | -1.10 | -1.29 | +0.63 | -0.09 | 1.60 |
| cold_high_supply | +2.26 | +1.91 | +0.76 | +1.15 | +1.45 | +1.34 | 2.26 |
| wcs_passives_fast_devices | +2.57 | +2.55 | -0.73 | +1.39 | +1.51 | +1.33 | 2.57 |
| bcs_passives_slow_devices | -2.07 | -0.76 | +0.16 | -0.31 | +0.69 | +0.04 | 2.07 |

Every tail stays within 3 % at the four corners and the six crossings. The comparator's replica is
the least exact: its pdr node sits 20 to 45 mV under the real load's and its divider 17 to 25 mV over
the real one, and the two errors partly cancel (bias bench on the scratch copy of the same cell).

From all-off, with the supplies and Iref ramped in 1 ns and each line loaded with its gate
capacitance (18, 5, 5, 1, 1.5 and 0.3 pF), the lines of a8c4349's cell come within 0.5 % of their
level after 15 to 26 ns, and a 5 % step on Iref settles without overshoot (transient of the bias cell
alone at the four corners, schematic). The cell draws 5.84 to 6.18 mA from vcc and 0.04 to 0.07 mA
from vdd in that run (15.0 mW at tt, 3.6 mA of it in the followers), where the plain mirror draws
about 1.1 mA from vdd.

On the whole slice, the CI run on a8c4349 (`bash .ci/run` on a clean clone with an empty HOME, the
comparator line's first replica) exited 1 after 83.4 minutes and 341.4 CPU minutes, with other
simulations beside it: leodub.toml SIGNOFF FAIL with 18 of 46 spec items passed against 39 on
20a28e0, the goal unmeasured and 2 of 3 faults (the side-DAC fault could catch nothing, because
tap_monotonic already failed on a taps sample without it); out_stage.toml SIGNOFF PASS. In detail:

- The lane stopped at every corner after a good lock (0 errors at tt) with "the tap drives held +1 -1
  +1 -1 +1, which no single FFE input stream gives": the lane's first two pseudo-transients found no
  operating point at tt, and the third left the flip-flop chain's latches alternating, which the AMI
  comparison cannot start from.
- Pseudo-transients failed where they had served: taps at tt for one mismatch sample (in the bias
  cell's QL1), tap_headroom at fast, cml_clock at fast (in a mux HBT), cml_data at tt, and the model
  bench's timing run at fast.
- tap_pre_vbc missed at cold, 0.391 V against 0.206 V on the plain mirror, and read over 0.3 V at one
  more corner. The predriver's level shift and 626 ohm common resistor were sized on the plain
  mirror's currents (3.77 mA at cold, 3.98 mA at slow); a tracking tail carries 4.3 mA at every
  corner, and 0.57 mA more through the common resistor takes the collectors down by about 0.18 V.
- cml_latch_vbc read 0.310 V at cold (0.296 V before), the model's eye at slow fell to 31.07 mV and
  0.23 UI (38.27 mV and 0.28 UI before), the searched-code eye to 41.31 mV and 0.26 UI, and the IBIS
  file, made on the plain mirror's currents, deviated by 41.4 % at fast.

So the lines cannot come in alone: the predriver must be resized for a constant tail (its common
resistor or its multiple of Iref), the IBIS file regenerated, and the benches' operating points made
to survive the new start-up. In the scratch copy of the cell, a_* nodes start at 0 V while the
replicas' bases come up with vcc, so each replica HBT's base-collector junction is forward-biased by
up to about 1.5 V for the first nanoseconds, and a plain transient from zero stopped in that device
(QRL) after 0.14 ps. That start is not what fails the benches, though: cml_data's deck from that CI
run at tt, with the bias cell replaced by ideal sources at the lines' levels, failed its 40 ns
pseudo-transient at 200 ps steps all the same (in a tap_pre HBT, xpre5.xq4). The hand decks pick one
step by temperature and the 20 ns runs they were tuned on had served; 40 ns at the same step did not.
The hand decks needed the ladder of tries that the Python benches have; since 866770d they run on
one (Crossed corners), which has not yet been run with the tracking lines.

The rows that moved the other way are the plain mirror's corner behaviour leaving the design: it
carried 12 % less at cold and 7 % less at slow, where rppd is at its wcs corner, and the cold and slow
Vbc rows were met on those currents. With every tail at its multiple of Iref, each I x R rises with
rppd's +10 % at wcs (Design review, case 55, says as much), so the predriver, and by 14 mV the latches, need
their levels set again for a constant current, or the lines must carry a current that falls with
rppd so that the swings, not the currents, hold.

Two follow-ups were tried on a further branch (`exp39`, from 8de0808), each by `signoff sim` at one
corner, and neither is finished:

- tap_pre's tail cut from 43 to 39 units (and the DAC replica's level resistor from 21 to 19.05 um to
  follow it): tap_headroom at slow gave tap_pre_vbc 0.247 V, tap_pre_settle 94.96 %, tap_quad_vbc
  0.061 V and tap_lv_max 1.152 V, all met; the bias bench stayed within 2.13 % at slow and 2.22 % at
  cold. At cold, tap_headroom's pseudo-transient first failed at 40 ns and at 20 ns, each time in a
  replica HBT of the bias cell (QRL, then QRW) at the first time point.
- 10 kohm of rhigh (0.5 um x 3.7 um) in series with the bases of QRL, QRC, QRP and QRW, so that their
  base-collector junctions, forward-biased while a_* is still low, draw less at the start: tap_headroom
  at cold then found its operating point and met tap_pre_vbc (0.272 V), tap_pre_settle (96.37 %) and
  tap_quad_vbc (0.060 V), but the quad emitters reached 1.536 V with every tap at code 0 (tap_lv_max,
  at most 1.32 V), where the CI run on a8c4349 read at most 0.79 V at cold. vb_dac sat at 0.565 V in
  that run; the cause was not found.
- On the same tree, `signoff sim` of cml_clock at fast met all five of its rows (its operating point
  had failed in the CI run), and the model bench at fast ran (35.53 mV and 0.27 UI at fast), but
  cml_data at tt still found no operating point, and the lane at tt stopped in its tap-step runs with
  "tap main: the chain does not hold symbol -1 before the step". Both lane failures are the flip-flop
  chain's state before its clock runs: the step runs and the AMI comparison take it from the
  operating point, where the held latches settle however the pseudo-transient's start leaves them,
  and the new lines start later than the supplies. The step and lane decks need that state set by the
  bench (the seeded run's latch conditions could carry the wanted symbol) before the lines can land.

| Symptom | Cause | Fix | Status |
|---|---|---|---|
| The first follower lines took 28 to 31 ns to settle whatever the compensation. | The low-voltage cascode's gate (54 kohm into 1.7 pF) and the PMOS mirror's two-diode cascode bias (27 kohm) settled in 48 and 74 ns, and the PMOS cascodes sat in triode with their gates at 0.06 V. | The cascode gate at 60 uA into halved cascodes, the PMOS cascodes taken out, vlim's divider at 80 uA: 14 to 21 ns. | Fixed on the branch |
| The copies carried 2 to 4 % less than Iref at slow. | The copies sit 0.75 V under vcc at slow and the diode 1.4 V, with hv PMOS at L = 1 um. | L = 3 um, and the diode at 0.8 mA so that pc still settles in about 20 ns (L = 4 um took 44 to 54 ns). | Fixed on the branch |
| A reference-side PMOS cascode with its gate at vss took the slow corner to +7 %, and another width left the bench at an operating point with tails at twice their current. | Not found. | Not kept. | Tried |
| The DAC class read +3.4 to +5.2 % at tt and fast. | The replica's sign switch ran at 2.7 times the real switch's density, and its predriver level sat 80 mV over the real one. | A 5.35 um switch and 21 um of rppd for the level. | Fixed on the branch |
| lvl_down's comparator tail read -2.7 % at tt, -10.3 % at slow and -6.3 % at cold. | Its pair runs in triode under its PMOS load (gates near 1.2 V, drains near 0.65 V), with 0.2 V on the tail at slow and cold, while the replica's pair device sat in saturation; its divider replica lumped both preamplifier resistors; its unit current ran 8 to 23 % high from a plain mirror. | The pair device's drain at a replica of the PMOS load, the preamplifier half copied resistor by resistor, the unit under the reference's cascode: -1.2 to +2.2 %. | Fixed on the branch |
| The bias bench's pseudo-transient failed in the extracted stage's quads at some steps and not others, differently at each corner and with each change of the cell. | Not found. | The bench runs from Python with a ladder of steps (50, 200, 100 and 20 ps over 300 ns). | Worked round on the branch |
| After the pseudo-transient the bench read -12.8 mA for the cell's vcc current at tt, with every device current in the cell normal. | Not found. | The bench does not print the supply currents; they come from the transient of the cell alone. | Worked round on the branch |

## CI time

The CI run on fb70cff (`bash .ci/run` on a clean clone with an empty HOME) exited 0 after 45.2
minutes of wall time on 8 cores and 200.8 CPU minutes, against 61.8 minutes and 312.5 CPU minutes
in the CI run on f202187. `make -j3 crossed` shared the machine for the first 25 minutes of it. The
bench figures are each bench's own `cpu_s`, or the sum of ngspice's analysis time for a deck bench,
read from the run folders.

The CI run on d153782 (documents only since 20a28e0) ran with nothing else on the machine: 38.9
minutes of wall time and 214.5 CPU minutes (212.0 user, 2.5 system), with every spec value equal to
20a28e0's. By its run folders: lane 4349 CPU s, flow 1279 s, model 1221 s, taps
950 s, the side-DAC fault 906 s, cmos_rank 880 s, cml_data 587 s, cml_clock 512 s, tap_headroom
468 s, logic 284 s, cmos_blocks 194 s, ibis 146 s and the unit tests 92 s, 11,868 CPU s in all; the
other 1,000 or so CPU s were not broken down. It stays 34.5 CPU minutes over its aim. The CI run on
06e6659 (the hand decks on their ladder) took 41.6 minutes and 215.3 CPU minutes alone on the
machine, with every spec value equal (lane 4154 CPU s, flow 1520 s, model 1149 s, the side-DAC fault
945 s, taps 905 s, cmos_rank 805 s, cml_data 621 s, cml_clock 537 s, tap_headroom 448 s).

| Bench | f202187 (CPU s) | fb70cff (CPU s) | What changed |
|---|---|---|---|
| lane, four corners | 5564 | 3703 | tries ordered by corner, 600 ns pseudo-transients, tap steps 1 ns after the flight, no budgets |
| flow | 2862 | 1357 | cells padded by a site, Metal2 kept for pin access, first pass from 1082 violations, dead trainer state removed |
| model, four corners | 1828 | 1033 | the same tap-step and ladder cuts |
| capture, four corners | 1258 | 0 | tree_capture read from the lane's transient |
| cmos_rank, four corners | 667 | 687 | clocks from lvl_down |
| logic | 309 | 222 | |
| taps, 40 mismatch runs | not read | 874 | |
| cml_clock, four corners | not read | 706 | |
| cml_data, three corners | not read | 662 | real clock path |
| tap_headroom, four corners | not read | 404 | |
| cmos_blocks, four corners | not read | 213 | |
| ibis, three corners | not read | 175 | |
| side-DAC fault (taps on a patched copy) | not read | 1000 | |

A second CI run on 69fb5d4, with the same benches but for cmos_blocks' clock loads, took 43.8 minutes
and 229.0 CPU minutes (lane 1084, 1091, 1106 and 1074 CPU s at tt, slow, fast and cold, flow 1328 s,
model 1299 s), with the same figures. The run stays over its 180 CPU minutes, so `ci_time` stays in
`signoff/pending`. The largest share
left is the five tap step runs, which the lane and model benches each simulate at every corner,
because benches share no results.

The benches below were measured by `signoff sim` at tt before and after each change, and at other
corners where a step cap changed, one thread a run, while other work shared the machine. A deck bench's CPU is
ngspice's analysis time. At tt the runs before and after are the bench's own. At slow, fast and
cold one of the two is the bench's run deck with only the step cap changed.

| Bench | Corner | CPU s before | CPU s after | What changed | Figures compared |
|---|---|---|---|---|---|
| cml_clock | tt | 143.9 | 75.8 | step cap 2 ps (it was the 1 ps of tran's own step) | all 77 figures the deck prints: dividers' worst Vbc +0.87 mV, clk_in's +1.14 mV, every clock edge within 0.14 ps, ck625 duty -0.0003 %, release edge 1 in both |
| cml_clock | slow | 120.6 | 72.8 | the same | all 77: dividers' worst Vbc +0.38 mV, clk_in's +0.37 mV, every clock edge within 0.14 ps, ck625 duty -0.0006 % |
| cml_clock | fast | 144.7 | 143.6 | none, the 2 ps cap (89.7 s) was not taken | with the cap, dividers' worst Vbc +1.9 mV (0.2940 V with it, 0.2921 V without), every clock edge within 0.24 ps. The run after equals the 1 ps run in all 77 |
| tap_headroom | tt | 84.1 | 46.1 | step cap 2 ps on its three transients (1 ps before) | all 86 figures of the deck and its post: quad Vbc -0.24 mV, predriver Vbc +0.31 mV, settling +0.005 %, sg13_lv spread -0.10 mV, the intrinsic Vbc figures equal |
| tap_headroom | slow | 71.0 | 42.5 | the same | all 86: predriver Vbc +0.0003 mV, quad Vce -0.76 mV, settling -0.010 %, sg13_lv spread -0.05 mV |
| tap_headroom | cold | 93.0 | 52.1 | the same | all 86: quad Vbc -0.43 mV, predriver Vbc +0.21 mV, settling +0.003 %, sg13_lv spread -0.10 mV |
| unit tests, six model bench tests | | 133.6 | 37.2 | the margin plot's bathtub runs in one of them, which now checks the stored bathtub | every assertion kept |
| taps, mismatch sample 1 | tt | 17.8 | 17.8 | none | |
| side-DAC fault | | | | none (40 runs of the taps bench) | |
| cmos_rank | tt | 197 | 197 | none | |
| cml_data | tt | 145.5 | 145.5 | none | |

The dividers' Vbc row has 20 mV of margin at tt and 8 mV at fast, and the predriver Vbc row 21 mV at
slow. At fast the 2 ps cap took a quarter of the divider row's margin, so cml_clock keeps the 1 ps
step at -20 C (fast and cold) and caps it at 2 ps above 0 C. A 3 ps cap at tt moved the dividers'
worst Vbc by +2.2 mV and a 5 ps cap by +3.3 mV (clk_in's by +7.2 mV). KLU with the 5 ps cap gave
the same figures for no less CPU. tap_headroom was not run at fast, where only its settling and
sg13_lv rows apply.

The tap_headroom cap did not hold in the whole CI run on fd05c3b: at slow its first transient
stopped at 5.9 ns with the timestep too small in the main predriver's Q3, so the row's figures went
unmeasured and the run failed. The same deck with only the step cap changed had run at slow by
hand. tap_headroom keeps its 1 ps step again (19e6cfa). Over four corners the cml_clock cap takes
about 140 CPU s off, and the tests take about 95 s less.

A taps run spends about 1 s loading the kit's models, 10.6 s in the 339-point sweep and 6.7 s in the
eight operating points solved alone, about 8000 Newton iterations at 2.2 ms each. Eighteen points of
the sweep search again from scratch, and all but one of those seen were falls of a code bit or a
sign. Rises ramped over two, three or eight steps, falls ramped over four, a held step wherever the
moving lines change, one follow-on sweep for every state, `gminfactor` of 10, 1000 or 10000 and
`itl2` of 10 to 200 left 18 searches or more and took at most about 2 % off the iterations. Signoff
starts one run for each sample, so one ngspice run cannot serve them all. cml_data keeps its 2 ps
cap, because `cml_latch_vbc` is open at slow by 4 mV, and cmos_rank already runs at a 50 ps cap.

Three whole CI runs followed (`bash .ci/run` on a clean clone with an empty HOME). The run on
fd05c3b failed on tap_headroom at slow (above). The run on 19e6cfa exited 0 after 51.7 minutes and
225.0 CPU minutes, and the run on 20a28e0, which adds the bit rate include, after 53.5 minutes and
221.5 CPU minutes, both with `SIGNOFF OPEN` on 39 of 45 rows, every fault caught and
`signoff/out_stage.toml` at `SIGNOFF PASS`, and with the same figure for every row. The two runs
overlapped for about 20 minutes and `make -j3 crossed` ran beside the second, with other simulations
on the machine as well, so the CPU seconds of each bench read high against fb70cff's. Per bench,
from the run folders of the run on 20a28e0 (each bench's `cpu_s`, or ngspice's analysis time):

| Bench | CPU s |
|---|---|
| lane, four corners (1080, 1125, 1101 and 1101 at tt, slow, fast and cold) | 4407 |
| model, four corners | 1353 |
| flow | 1249 |
| taps, 40 mismatch runs | 1032 |
| side-DAC fault | 1014 |
| cml_data, three corners | 921 |
| cmos_rank, four corners | 827 |
| cml_clock, four corners | 773 |
| tap_headroom, four corners | 642 |
| ibis, three corners | 329 |
| cmos_blocks, four corners | 328 |
| unit tests | 96 |

The cuts above are too small to bring a whole run under 180 CPU minutes, so `ci_time` stays in
`signoff/pending`.

# Leodub

Leodub is a 10 Gb/s transmitter slice in IHP SG13G2. It serialises a 64-bit word at 156.25 MHz,
bit 0 first, and drives one differential lane through a 5-tap current-mode FFE that shapes the
far-end pulse to the 1+D duobinary target over 16 dB of channel. A precoder makes each received bit
equal to the magnitude decision, so the far end decides |y| against half the outer level. The fast
path is npn13G2 CML at VCC = 2.5 V. Bias, control and the slow serialiser are sg13_lv CMOS at
VDD = 1.2 V.

```
 word[63:0] --> tx_logic: PRBS7/31, precoder, 64-to-32, tx_regs, tap_trainer (ck312, ck156 phase)
        |  lane register, 32 lanes at 312.5 Mb/s (kit flip-flops, ck312)
        v
 CMOS rank: 8 branches of two 2:1 latch-mux ranks (ck312, ck625)
        |  8 x 1.25 Gb/s
        v
 lvl_up x8 --> CML 8:1 tree (ck1g25 slave phase, ck2g5, ck5) --> ff_chain on ck10 (pre, main, post1..3)
                                                          |
             tap_dac x5 (4-bit, sign) --> tap_pre x5 --> out_stage (drawn, rppd 50 ohm) + pad_esd
                                                          |
                            channel (20 cm stripline + 1 m twinax, 16 dB at 5 GHz)
                                                          |
                                           bench receiver (200 fF, 100 ohm)

 ck10 (bench, 50 ohm) --> clk_in --> div_chain (ck5 ... ck156) --> lvl_down (ck625, ck312, ck156)
 rst (CMOS) --> lvl_up --> one ck10 flip-flop --> every cml_div2
```

## Headline results

From the CI run on commit fb70cff (extracted output stage, schematic elsewhere). Only
`SIGNOFF PASS` is signed off.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, lane, 127 bits | 0 | 0 | 0 | 0 | 0 |
| Lane sub-eye (mV) | 92.7 | 88.2 | 100.2 | 91.4 | 40 at slow |
| Model sub-eye, all budgets (mV) | 40.0 | 38.3 | 52.6 | 38.5 | 40 at slow (unmet) |
| Model against the lane (%) | 12.5 | 2.9 | 7.1 | 3.4 | 20 |
| AMI model against the lane (%) | 9.8 | 4.2 | 4.2 | 6.0 | 20 |
| Return loss to 5 GHz (dB) | 8.56 | 8.14 | 8.96 | 8.28 | 8 |
| Energy (pJ/bit) | 46.8 | | | | 60 at tt |

`signoff/leodub.toml` ended `SIGNOFF OPEN` (39 of 45 spec rows met) and `signoff/out_stage.toml`
`SIGNOFF PASS`. The model's sub-eye at slow is the row that stops a release (Release, below).

The tap codes come from the trainer. At each corner the lane and model benches take every tap's
far-end step response from its own flip-flop at operating codes, run the same tap_trainer RTL in
Icarus around the model, and put the codes it finds on the lane.

## Results

Every circuit figure below comes from ngspice with the kit's models at the named corner. The output
stage is simulated from its drawn layout (Magic's capacitance extraction) in every bench that holds
it, and every other block from its schematic with estimated wire loads. The Source column of each
table says which. The logic figures come from Icarus and from the kit's OpenROAD flow.

The tables below come from the whole CI run (`bash .ci/run` on a clean clone with an empty HOME)
on commit fb70cff, unless a line names another run. It exited 0 after 45.2 minutes of wall time on
8 cores, and its processes used 200.8 CPU minutes. `signoff/leodub.toml` ended `SIGNOFF OPEN`, with
39 of its 45 spec rows met, its goal met and its three planted faults caught. The six rows it missed
are the model's sub-eye at slow (38.27 mV and 0.28 UI), the searched codes' sub-eye at slow
(40.84 mV and 0.29 UI), the pad node (538.6 fF at cold) and the latch's forward Vbc at slow
(0.304 V), and each stands in `signoff/pending`. `signoff/out_stage.toml` ended `SIGNOFF PASS`.

The circuits have not changed since. cml_clock now caps its transient's step at 2 ps above 0 C,
which moves its Vbc figures by at most 0.9 mV at tt and slow (design notes, CI time), and both
hand-written decks take their bit rate from `leodub/rate.py`. The last whole CI run, on commit
20a28e0, exited 0 after 53.5 minutes of wall time and 221.5 CPU minutes, with the same
verdicts and the same six missed rows. Its lane, model, return-loss and energy figures, read from its run folders,
are those of the tables to the printed digit. Another CI run and `make -j3 crossed` shared the
machine with it, so its time reads high, and its lane took 1080 to 1125 CPU s a corner against 913
to 948 CPU s on fb70cff, still within the bench's own 20 CPU minutes. A CI run on 19e6cfa, with the same benches but for the bit rate
include, exited 0 after 51.7 minutes and 225.0 CPU minutes beside it, and every row's figure equals the run on 20a28e0's.
An earlier run on fd05c3b failed, because a 2 ps step cap in tap_headroom stopped its transient at
slow, and that cap was taken out again. The CI run on d153782, whose commits since 20a28e0 change only documents, ran alone on the
machine: it exited 0 after 38.9 minutes of wall time and 214.5 CPU minutes, with the same verdicts,
and every value it wrote for the spec rows equals the run on 20a28e0's. The CI run on 06e6659, which runs the
hand-written cml_clock and cml_data decks from Python with a ladder of operating-point tries, exited
0 after 41.6 minutes and 215.3 CPU minutes alone on the machine, with the same verdicts and every
spec value equal to d153782's.

`signoff/pending` also holds what is not built or not in CI: the crossed corners, the planted
fault that should move a model row, the CI time and the tails that track the reference. The wall
and CPU time are over the project's aims of about 30 minutes and 180 CPU minutes.

### Lane

The lane bench carries precoded PRBS7 through the lane register, one CMOS branch, the level
shifters, the 8:1 tree, the flip-flop chain, the five taps, the drawn output stage, the pads and
the channel, and compares serial bits 40 to 166 after fill. Before the clocks run the flip-flop
chain holds one symbol, so the far end is still recovering from it through the compared bits. The
lane keeps this start-up in its figures, and the model reproduces it by adding the held symbol as
one term from its settled level. A short run proves no low error rate: ngspice's devices are silent
in transient, so the error counts are counts over the compared bits and nothing more. The lane
also reads the tree's capture distance from its own transient, where both ranks run on the clocks
that the dividers deliver (Clock and data path). The table comes from the lane bench in the CI run
on fb70cff.

| Figure | tt | slow | fast | cold | Limit | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors over 127 compared bits | 0 | 0 | 0 | 0 | 0 at every corner | extracted stage |
| Smallest sub-eye height at the far-end pad (mV) | 92.7 | 88.2 | 100.2 | 91.4 | at least 40 at slow | extracted stage |
| Sub-eye width (UI) | 0.56 | 0.59 | 0.57 | 0.59 | at least 0.3 at slow | extracted stage |
| Word bit 0, ck312 edge to pad as main cursor (ns) | 4.310 | 4.150 | 4.421 | 4.172 | at most 8 at slow | extracted stage |
| Lane power, one CMOS branch inside (mW) | 467 | 394 | 546 | 373 | energy goal | extracted stage |
| Tree capture distance from a branch transition, first rank (ps) | 336.8 | 173.2 | 167.2 | 199.6 | at least 150 (own row) | schematic tree and clocks |
| Rank 2 capture distance from a first-rank transition (ps) | 152.6 | 137.6 | 163.6 | 145.3 | | schematic tree and clocks |
| Model sub-eye over the same bits (mV) | 104.3 | 90.8 | 107.2 | 94.5 | | model |
| Model against the lane (%) | 12.5 | 2.9 | 7.1 | 3.4 | at most 20 | model and extracted stage |
| AMI model sub-eye over the same bits (mV) | 101.8 | 84.5 | 104.3 | 85.9 | | AMI model |
| AMI model against the lane (%) | 9.8 | 4.2 | 4.2 | 6.0 | at most 20 | AMI model and extracted stage |
| Trained codes (pre, main, post1, post2, post3) | -5, 15, 15, -13, -3 | -2, 15, 10, -12, -3 | -1, 15, 13, -14, -5 | -3, 15, 10, -13, -2 | | model and logic |
| CPU time of the bench (s) | 913 | 929 | 948 | 913 | 1200 (own aim) | |

The lane power includes one CMOS branch of eight. `cpu_s` counts every ngspice run of the bench,
failed tries at an operating point among them, and leaves out the trainer's Icarus run. The lane
transient took 576 to 674 CPU s of it, 2.2 to 2.7 CPU s a simulated bit. The AMI model's taps
carry the delays that the lane bench measures against main from its tap step runs. In this run
pre and post3 lead main by 14.3 to 23.0 ps, post2 by 2.6 to 8.0 ps, and post1 by 3.9 to 8.3 ps
except at fast, where it lags main by 2.4 ps.

### Model

The model is a peak-distortion analysis over every cursor of the tap responses down to 0.1 % of
the peak, at the trainer's codes, less a voltage budget (rppd load mismatch and tail DAC mismatch
at 3 sigma, and the output stage's noise from a `.noise` run) and a timing budget. Only the main
predriver spreads over a PRBS7 pattern, so the timing budget moves the main tap's cursors alone
over that spread, and the model samples at the phase whose worst height over the window is
largest. The width is the range of phases where that worst height stays open. The model also
prints the least-squares reference codes, and searches the codes inside the spans and the 26.4 mA
clamp for the widest peak-distortion eye. The eye at the searched codes with every budget is the
output stage's own design target at slow (at least 44 mV and 0.33 UI), so that a trainer within a
tenth of the best codes meets the specification's rows. Its tap responses come from transistor
runs with the drawn output stage.

The stretch figure (`eye_1e12_mv`) is a statistical eye at the model's sampling phase and the
trainer's codes. Every cursor of the response down to 0.1 % of its peak adds a two-point
distribution, none folded into a last cursor, and their convolution on a 20 uV grid gets Gaussian
noise of 1 mV rms with the output stage's own, and 1 ps rms of jitter through each cursor's slope.
The figure is the smallest of the upper, lower and |y| sub-eyes at 1e-12, each level judged by its
worst pair of main symbols. The static offset, the load offset and the tail DAC mismatch are fixed
for a part, so they come off the height as in the model's eye figure, and the main predriver's
spread is taken at its worst shift of the main tap over the timing budget's window. The noise
budget is not subtracted again, because the circuit's noise is already in the distribution. The
bench prints the cursor count and the noise it used.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Trained codes | -5, 15, 15, -13, -3 | -2, 15, 10, -12, -3 | -1, 15, 13, -14, -5 | -3, 15, 10, -13, -2 | |
| Peak-distortion eye at these codes (mV) | 47.13 | 46.83 | 59.49 | 45.55 | |
| Main predriver spread (ps) | 4.4 | 4.7 | 6.2 | 4.2 | |
| Timing budget (mV) | 1.56 | 3.55 | 2.03 | 1.87 | |
| Offset budget, load mismatch 3 sigma (mV) | 3.18 | 2.89 | 2.88 | 2.92 | |
| Offset budget, tail DAC mismatch 3 sigma (mV) | 0.75 | 0.40 | 0.55 | 0.43 | |
| Noise budget at 1e-12 (mV) | 1.63 | 1.71 | 1.42 | 1.86 | |
| Model sub-eye height (mV) | 40.02 | 38.27 | 52.61 | 38.47 | at least 40 at slow |
| Model sub-eye width (UI) | 0.25 | 0.28 | 0.31 | 0.33 | at least 0.3 at slow |
| Least-squares codes | -5, 15, 14, -13, -3 | -3, 15, 9, -12, -2 | -3, 15, 11, -14, -3 | -3, 15, 10, -12, -2 | |
| Searched codes | -4, 15, 15, -13, -5 | -2, 15, 10, -12, -4 | -2, 15, 13, -14, -5 | -2, 15, 11, -13, -3 | |
| Peak-distortion eye at the searched codes (mV) | 59.01 | 49.49 | 63.12 | 54.83 | |
| Searched codes' sub-eye height with every budget (mV) | 47.56 | 40.84 | 54.27 | 46.26 | own target, at least 44 at slow |
| Searched codes' sub-eye width with every budget (UI) | 0.28 | 0.29 | 0.31 | 0.32 | own target, at least 0.33 at slow |
| Statistical estimate at 1e-12, 1 mV rms noise, 1 ps rms jitter (mV) | 79.98 | 72.29 | 90.66 | 69.84 | stretch, at least 20 |
| CPU time of the bench (s) | 255 | 302 | 195 | 281 | |

The table comes from the model bench in the CI run on fb70cff, with the drawn output stage's
extraction. Its tap step runs end 1 ns after the flight delay (design notes, Lane and model bench
CPU). The model's eye at slow misses both rows, at 38.27 mV and 0.28 UI. The trainer's codes at
slow give 46.83 mV of peak distortion, where the searched codes give 49.49 mV, because the
sign-sign loop minimises the outer error, not the peak distortion, and settles post3 one LSB from
the searched codes. The main predriver's spread then costs 3.55 mV at slow. The trainer's codes
move by an LSB or more between runs whose cursors differ by a fraction of a millivolt, so the
figures at the trained codes can move by several millivolts from one run to the next (they were
34.36 mV and 0.24 UI at slow in the CI run on f202187). With the former trainer rule (post3
against x[n]x[n-3] alone) the same corner gave 31.58 mV (CI run on c36b671). The searched codes'
eye misses the stage's own target as well, after the output stage study (design notes, Output
stage sizing study) raised it from 36.4 to 40.5 mV at slow. The rows stand in `signoff/pending`
with what was tried.

The statistical estimate counts 81 to 85 cursors a corner and 1.005 to 1.009 mV rms of noise, 1 mV
with the circuit's own. It lies well above the peak-distortion figure, because the tail's many
small cursors rarely line up, and the peak-distortion eye takes them all at once.

### Taps and output stage

These benches hold the drawn output stage's extraction, with every other block of the FFE on the
schematic. The figures come from the taps and tap_headroom benches in the CI run on fb70cff,
except the main tap's swing at tt, fast and cold. The taps bench measures the main tap without
mismatch at slow alone, so those three figures come from the CI run on c36b671.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Main tap alone at full code into 100 ohm (mVppd) | 603 | 566 | 637 | 564 | at least 400 at slow |
| Smallest side tap span, either sign, of main | 0.385 | 0.391 | 0.361 | 0.379 | at least 0.3 |
| Smallest code step of any side tap (LSB) | 0.82 | 0.87 | 0.53 | 0.73 | at least 0 |
| Main predriver settling in one UI (%) | 98.2 | 94.7 | 94.5 | 96.5 | at least 90 |
| Predriver forward Vbc (V) | 0.249 | 0.279 | 0.196 | 0.206 | at most 0.3 at tt, slow, cold |
| Quad forward Vbc at the clamp, terminals (V) | 0.067 | 0.016 | 0.250 | 0.093 | at most 0.3 at tt, slow, cold |
| Quad Vce (V) | 1.596 | 1.528 | 1.706 | 1.566 | at most 2.2 at tt, slow, cold |
| Quad intrinsic Vbc, trained codes (V) | 0.808 | 0.698 | 0.881 | 0.846 | figure only |
| Quad intrinsic Vbc, clamp (V) | 0.846 | 0.748 | 0.908 | 0.885 | figure only |
| Largest sg13_lv terminal voltage in the output stage (V) | 1.213 | 1.153 | 1.266 | 1.150 | at most 1.32 |

Spans and steps are the worst over 10 fixed-seed mismatch samples at each corner. The full-scale
tap currents are pre 4.4, main 11, post1 6.6, post2 6.6 and post3 4.4 mA, 1.1 times the first
design's, and the tap sum is clamped at 26.4 mA (360 code units in the logic). The intrinsic Vbc
is the kit model's internal base-collector junction of the conducting quad devices. npn13G2v has
a lightly doped collector, so a conducting quad sits in quasi-saturation while its terminals show
reverse Vbc. It cannot be held near 0.3 V without quads that break the return loss, so it is
printed beside the terminal rows without a limit, and the quad sizes were chosen on the predriver's
spread and settling, the model's eye and the return loss together (design notes, Output stage
sizing study).

### Output stage layout and return loss

The output stage is drawn by `layout/out_stage.py` (`doc/plots/out_stage_layout.png`), and
`signoff/out_stage.toml` checks it alone. In the CI run on fb70cff signoff's DRC found no violation,
its LVS matched 22 devices and 24 ports, and the block covers 8920 um2. The pad trunks and the
collector stacks are on TopMetal1, and every segment and cut array is sized for 70 % of the kit's
current-density limit at 105 C (SG13G2 Process Specification, Maximum Current Densities) with the
metal drawn for up to 1.2 times the first design's currents. The current-density check
(`layout/current_density.py`, bench `current_density`) traces the tail, emitter, pad and vcc nets on
the GDS and solves each net's metal for the terminal currents of an operating point at the clamp in
four static patterns.

The loads are rppd, 30 um by 5.5 um, and not the rsil that the specification names. rsil (3100
ppm/K) spans 36.8 ohm at fast to 70.9 ohm at slow, and no drawn rsil value meets 8 dB of return
loss at both ends of that range with the stage's wiring (39 ohm reaches 7.75 dB). rppd (170 ppm/K)
is 50.0 ohm at tt, 55.4 ohm at slow and 45.0 ohm at fast (design notes, Output stage layout).

The return_loss bench runs ac on the whole FFE with the drawn stage, the pads and ESD, at the
register block's reset codes (main alone at code 15) and at a fixed trained setting (-4, 15, 14,
-12, -1, every tap on, 23.9 mA). The stage bench runs the drawn stage alone with its pad and ESD
load and the main tap at full code. The pad node is the differential half-circuit, Im(2/Zdd)/(2 pi
f) at 5 GHz, which is what sets the return loss.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Differential return loss to 5 GHz, reset codes (dB) | 9.15 | 8.41 | 9.36 | 8.66 | |
| Differential return loss to 5 GHz, trained codes (dB) | 8.56 | 8.14 | 8.96 | 8.28 | |
| Differential return loss to 5 GHz, lowest (dB) | 8.56 | 8.14 | 8.96 | 8.28 | at least 8 |
| Pad node at 5 GHz, reset codes (fF) | 479 | 502 | 487 | 488 | |
| Pad node at 5 GHz, larger of the two codes (fF) | 536 | 532 | 520 | 539 | at most 380 (own row, pending) |
| Stage alone, return loss to 5 GHz (dB) | 9.08 | 8.33 | 9.15 | 8.64 | at least 8 |
| Largest current over the kit's limit, drawn metal | 0.705 | 0.632 | 0.783 | 0.633 | at most 1 (own row) |

The table comes from the return_loss bench of `signoff/leodub.toml` and the stage and
current_density benches of `signoff/out_stage.toml`, all in the CI run on fb70cff. The return loss
at the four corners is plotted in `doc/plots/return_loss.png`. The pad node is over the plan's
380 fF at every corner, so its row stands in `signoff/pending` with three recorded
attempts, while the return loss that the budget serves is met. An earlier figure, the admittance
of one pad at 1 GHz, read 771 to 1106 fF because it also counted the conducting quads' active
admittance.

### CMOS rank and energy

The cmos_rank bench runs the whole 32-to-8 rank behind a lane register of 32 kit flip-flops, fed
with precoded PRBS7, and compares each of its eight outputs over 32 bits after fill, 256 bits
through the rank in all, so the PRBS7 pattern passes twice and every latch-mux passes both
transitions. The rank takes ck625 and ck312 from two lvl_down cells, each on its own supplies and
bias cell and driven at the divider follower's CML levels, and each clock carries the rest of its
real load as a capacitor. It is on the schematic. The table comes from the cmos_rank bench in the
CI run on fb70cff.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Errors over every output | 0 | 0 | 0 | 0 | 0 |
| Bits compared through the rank | 256 | 256 | 256 | 256 | at least 127 |
| Power of the rank and its lane register (mW) | 1.069 | 0.948 | 1.223 | 0.938 | stretch, at tt |
| CPU time of the bench (s) | 165 | 154 | 189 | 179 | |

The energy goal, (lane_power + 7/8 rank_power) / 10 Gb/s at tt, is 46.8 pJ/bit against at most 60
pJ/bit (CI run on fb70cff). The lane's power already holds one of the eight branches, which is why
7/8 of the rank's is added. The block benches print their own supply currents, and at tt they give
the power below. They are separate runs, each with its own estimate of the next stage's load, so
their sum is close to the lane's figure and not equal to it.

| Block | Bench | Power at tt (mW) |
|---|---|---|
| clk_in | cml_clock | 35.7 |
| div_chain, its reset retiming and a bias cell | cml_clock | 59.2 |
| lvl_down, three converters with their clock buffers | cml_clock | 6.6 |
| 8:1 tree | cml_data | 149.6 |
| ff_chain | cml_data | 59.5 |
| FFE with its bias, taps at the 26.4 mA clamp (extracted stage) | tap_headroom | 137.1 |
| CMOS branch and its lvl_up, one of eight | cmos_blocks | 2.35 |
| Lane, the blocks above with one branch (extracted stage) | lane | 466.7 |
| CMOS rank and its lane register | cmos_rank | 1.069 |

With the CMOS row counted eight times, the block rows add up to 466.4 mW. lvl_down drew 5.7 mW in
the CI run on f202187. Each of its outputs now drives the whole clock load through a CMOS buffer,
which raises its VDD current from 0.70 to 1.48 mA for the three, while VCC stays at 1.93 mA.

### Clock and data path

Each lvl_down output drives its whole load through a CMOS clock buffer in the cell: ck312 the 32
lane-register flip-flops, the 16 first-rank latch-muxes and the logic's clock root (637 fF in
all), ck625 the 8 second-rank latch-muxes (251 fF) and ck156 the logic's input buffer (52 fF).
The tree's first rank captures on the falling edge of the slave latch's ck1g25, and rank 2 on the
falling ck2g5 edge. The lane bench prints the capture distances from its own transient (Lane,
above), so the tree_capture row reads the lane. The cml_data bench drives the tree and the
flip-flop chain from clk_in and the divider chain, wired as in `tx_core`, from the lane's 10 GHz
bench clock, with lvl_down on its whole clock loads.

These benches are on the schematic, and the table comes from the CI run on fb70cff. cml_data does
not run at fast, where its rows do not apply.

| Figure | Bench | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|---|
| Tree capture distance from a branch transition (ps) | lane | 336.8 | 173.2 | 167.2 | 199.6 | at least 150 |
| ck10 edge on which the dividers leave reset | cml_clock | 1 | 1 | 1 | 1 | exactly 1 |
| ck625 duty cycle (%) | cml_clock | 50.6 | 49.7 | 51.0 | 49.6 | at least 45 and at most 55 |
| Divider forward Vbc (V) | cml_clock | 0.280 | 0.268 | 0.292 | 0.262 | at most 0.3 |
| Divider Vce (V) | cml_clock | 1.177 | 1.103 | 1.204 | 1.190 | at most 1.6 |
| Divider tail Vds (V) | cml_clock | 0.705 | 0.711 | 0.756 | 0.498 | at least 0.25 |
| Tree order errors over 32 bits | cml_data | 0 | 0 | – | 0 | at most 0 at tt, slow, cold |
| Latch forward Vbc, transient peak (V) | cml_data | 0.319 | 0.304 | – | 0.296 | at most 0.3 at slow, cold |
| Selector forward Vbc, transient peak (V) | cml_data | 0.300 | 0.295 | – | 0.288 | |
| Latch Vce (V) | cml_data | 1.184 | 1.098 | – | 1.203 | at most 1.6 at slow, cold |
| Latch tail Vds (V) | cml_data | 0.643 | 0.631 | – | 0.444 | at least 0.25 at slow, cold |
| CMOS branch and lvl_up errors over 24 bits | cmos_blocks | 0 | 0 | 0 | 0 | at most 0 |

The latch's peak at slow is the ff2 master's data devices, 86 ps after a rising c5 edge, and its
row stands in `signoff/pending` (design notes, CML data path). The tails are still plain mirrors,
and no design whose tails track the reference is in the product. The third one built, six
replica-biased lines driven by followers, holds every tail within 2.72 % of its multiple of Iref at
the four corners and six crossings in its own bias bench, but a CI run of the whole slice on it (on
a development branch) missed tap_pre_vbc at cold, found no operating point in several benches and
moved the model's eye at slow from 38.27 to 31.07 mV (design notes, Tails that track the reference).

### IBIS and AMI models

`ibis/leodub.ibs` is written by `make ibis` from the ibis bench, which runs ngspice on the extracted
output stage with the schematic predrivers, tail DACs, bias and ESD at tt (typ), slow (min) and
fast (max). For the waveforms a source with 25 ps edges switches the main predriver's inputs in
antiphase between VCC and VCC - 0.3 V through 50 ohm a side. In the chip, ff2's slave latch drives
that predriver more slowly, so the pad's edges are slower than the file's, the falling edges most.
The buffer is the main tap at code 15 and every other tap at code 0. It is an
Open_sink, because each pad has only its on-die rppd load to VCC and no pullup device, so the file
has a [Pulldown] table and no [Pullup]. The clamp tables are the pad current with every tap
current off, so they hold the 50 ohm load and the ESD diodes, and the file has no package
parasitics. C_comp is the pad node's differential half-circuit at 5 GHz at the reset codes, and
its min and max columns are the smallest and largest of the three corners, as IBIS orders them.
The bench's own row, ibis_tables, fails when the committed file is more than 2 % away from a new
run at its check points. The AMI model (`ami/leodub_tx.cpp`, `ami/leodub_tx.ami`, built by `make
ami` into `build/ami/leodub_tx.so`) is the five-tap FFE, with the tap codes and each tap's delay as
parameters. The lane bench measures every tap's delay against main from its tap step runs at the
corner, because the transistor taps are not spaced exactly one UI (Lane, above). The datasheet
says how to use both. The table comes from the ibis bench in the CI run on fb70cff.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Pulldown current with the pad at VCC (mA) | 12.07 | 10.77 | 13.44 | |
| C_comp, pad node at 5 GHz, reset codes (fF) | 478.5 | 501.9 | 487.1 | |
| Rise time 20 to 80 %, 50 ohm to VCC (ps) | 25.1 | 33.4 | 20.0 | |
| Largest deviation from the committed file (%) | 0.002 | 0.006 | 0.008 | at most 2 (own row) |

### Logic flow

`make flow` (or `python3 -m flow.run`) runs the kit's stock OpenROAD-flow-scripts on `rtl/` in
`build/flow`, from `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the SystemVerilog
through its built-in slang front end, and the flow repairs timing at the slow and fast Liberty
corners together. The flow bench then times `6_final.odb` one corner at a time with a 5 % early
and late derate, and reads the route violations and the worst slack of every check from the
flow's own reports. The setup figure is the worst setup or recovery check, and the hold figure the
worst hold or removal check. The bench reads the derate from the constraints that OpenSTA writes
back from its timing session. It fails on any slew, capacitance or fanout violator, on a missing
report section or an unparsed line, and when rst reaches any pin outside the reset synchroniser.
The flow's `make lvs` fails as installed, so it is not run. NUM_CORES is 2 unless you set it. The
routed block is in `doc/plots/logic_layout.png`.

Two settings keep detailed routing short. The global router keeps 30 % of Metal2's tracks
(adjustment 0.7 against 0.3 on the other layers), which lifts the long vertical runs to Metal4 and
leaves Metal2 to the pin stubs and their vias. Both placements pad every cell by one site, so the
Via1 pads of two neighbours never sit on adjacent Metal2 tracks and legalisation does not undo the
timing-driven placement (design notes, Logic, Routing effort).

The constraints time the ports as below. The status and input rows take every port that the
lane, tap, clock and reset lists in `flow/constraint.sdc` leave out, so a new status output or
register input is timed without an edit.

| Ports | Timed against | Window |
|---|---|---|
| lane | the falling ck312 edge, on which the first rank captures 1.6 ns after the launch | 0.3 ns setup, 0.1 ns hold |
| reg_read_data, training, done, cannot_open, clamp_refused | the next rising ck312 edge, on which the register port's flip-flops read them | 0.3 ns setup, 0.1 ns hold |
| ck156 | the ck312 rise | arrives 0 to 0.4 ns after it |
| word, reg_write, reg_address, reg_write_data, message_valid, message | the ck312 rise | arrive 0.12 to 0.45 ns after it |
| tap_codes, tap_signs | not timed | static levels into the tap DACs |
| rst | its path to the synchroniser's set pins is the one exception | asynchronous |

Every reset pin of the logic takes the synchroniser's output, and its recovery and removal are
timed against ck312. The figures below come from the flow bench in the CI run on fb70cff, on the
routed block with its extracted wiring.

| Figure | Value | Limit |
|---|---|---|
| Cells, fill left out | 7,340 | |
| Detailed-route violations | 0 | 0 |
| Setup slack at the slow Liberty corner (ns) | 0.058 | at least 0 |
| Hold slack at the slow Liberty corner (ns) | 0.139 | at least 0 |
| Setup slack at the fast Liberty corner (ns) | 0.759 | at least 0 |
| Hold slack at the fast Liberty corner (ns) | 0.067 | at least 0 |
| Lane output setup slack against the falling edge, slow (ns) | 0.138 | |
| Recovery slack, slow and fast (ns) | 0.515 and 1.221 | |
| Removal slack, slow and fast (ns) | 0.940 and 0.346 | |
| First routing pass violations | 1082 | |
| CPU time of the route step (s) | 922 | |
| CPU time of the bench (s) | 1357 | |

The bench took 929 s of wall time. It took 2862 CPU s in the CI run on f202187, before the Metal2
adjustment, the padding and the removal of the trainer's unused registers.

### Logic

The logic bench runs in Icarus under cocotb, with training closed around the model. The table
comes from the logic bench in the CI run on fb70cff, which took 221.7 CPU s.

| Figure | Value | Limit |
|---|---|---|
| Bench failures | 0 | at most 0 |
| Cases run | 21 | at least 2 |
| Unknown output bits after reset | 0 | at most 0 |
| Word clocks added by the logic | 1 | at most 2 |

`signoff/pending` lists every row that is not met or not built, with its reason, and CI prints it.
The far-end eyes of the tt and slow lane runs of the CI run on fb70cff (extracted output stage)
are in `doc/plots/eye_tt.png` and `doc/plots/eye_slow.png`, and the channel's loss in
`doc/plots/channel_loss.png` (from the channel model). The model's margin plot,
`doc/plots/margin.png`, gives the peak-distortion sub-eye against sampling phase and the bathtub
of the statistical eye, from the model bench at tt and slow in the CI run on fb70cff (model). The
corner and crossed-corner runs, and the CPU time of the lane, are recorded in the design notes
(Corners, CPU time per simulated bit, Crossed corners), and the clock boundaries in Timing.

## Release

No release is cut. `signoff run signoff/leodub.toml --release` was tried on commit 20a28e0, in the
clone of its CI run, and ended `SIGNOFF FAIL`: with `--release` a pending row counts as failed
unless it is marked out of reach, and six rows stand unmet with the same figures as CI. Two are the
specification's, model_eye_height (38.27 mV at slow against 40 mV) and model_eye_width (0.28 UI
against 0.3 UI), each after four recorded attempts, and four are the project's own
(searched_eye_height 40.84 mV and searched_eye_width 0.29 UI at slow, pad_node_cap 538.6 fF and
cml_latch_vbc 0.304 V at slow). Its three faults and the energy goal passed.
`signoff run signoff/out_stage.toml --release` ended `SIGNOFF PASS` in the clone of the CI run on
19e6cfa, whose output stage is the same. The same verdicts came on fb70cff. `signoff/pending` also
holds the tails that do not yet track the reference, the crossed corners, the model fault and the
CI time, so release 1.0 waits for those.

## Set-up and use

You need the machine's tools: ngspice, xschem, KLayout, Icarus Verilog, g++, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off
command `signoff`, which the project needs and does not ship. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is listed in `signoff/pending`.

Two commands do all the set-up:

```
python3 -m pip install -r requirements.txt
make
```

`make` netlists every xschem cell into `build/xschem`, draws the output stage into
`build/gds/out_stage.gds` with KLayout, writes the channel's ngspice view into `build/channel`, and
builds the AMI model into `build/ami`. The datasheet (`doc/datasheet.md`) is the user guide.
Two sign-off configurations use them. `signoff/leodub.toml` holds the lane, the model and every
block bench, and simulates the output stage from its drawn layout. `signoff/out_stage.toml` holds
the drawn output stage alone, with signoff's DRC, LVS and extraction, its own return-loss and
current-density rows and the layout fault. The pads and their ESD diodes stay a schematic cell (`pad_esd`) beside the drawn
block, because Magic cannot extract the kit's ESD devices and the kit's bondpad model is empty. To run the lane at the typical corner and print its figures:

```
make lane-tt
```

To run the tests as CI does (unit tests, then `signoff run` on every configuration, then the
pending list):

```
bash .ci/run
```

Its test step is `make test`, which builds everything and runs the unit tests with pytest.

`make flow` runs the logic through the OpenROAD flow, and `make ibis` writes the IBIS file from new
runs. The plots in `doc/plots` are drawn by `make plots`, `make return-loss-plot`, `make margin-plot`,
`make training-plot`, `make layout-plot` and `make logic-layout-plot`.

`make crossed` runs the block benches at crossings of the specification's ranges (slow MOS with
fast HBTs and the reverse, hot at low supply, cold at high supply, passives against transistors).
It is not part of CI.

## Logic

The top module is `tx_logic`. It runs on ck312 and registers ck156 on the falling ck312 edge, so
the word phase never samples the edge that moves it. Transmitter logic (in `doc/`) describes the back-channel
messages and the training sequence.

| Port | Direction | Width | Function |
|---|---|---|---|
| ck312 | in | 1 | logic clock, 312.5 MHz |
| ck156 | in | 1 | word phase from the divider, toggles on the ck312 rise |
| rst | in | 1 | asynchronous reset, active high |
| word | in | 64 | your data, taken on each load edge when the pattern is the word input |
| reg_write | in | 1 | register write strobe, one ck312 cycle |
| reg_address | in | 3 | register address |
| reg_write_data | in | 8 | register write data |
| reg_read_data | out | 8 | register read data for reg_address (combinational) |
| message_valid | in | 1 | back-channel message strobe, one ck312 cycle |
| message | in | 17 | back-channel message (format in Transmitter logic, Back-channel messages) |
| lane | out | 32 | lane register, bit L to CMOS lane L |
| tap_codes | out | 20 | 4-bit code of each tap, pre in bits 3:0, then main, post1, post2, post3 |
| tap_signs | out | 5 | sign of each tap in the same order, 1 inverts the tap |
| training | out | 1 | the trainer drives the taps |
| done | out | 1 | training ended at its time-out or was aborted |
| cannot_open | out | 1 | training ended with enough messages and the far end's eye-open bit clear |
| clamp_refused | out | 1 | a tap write past the clamp or right after a code change was refused (sticky) |

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | pre | 4 sign, 3:0 code | 0 | pre tap |
| 1 | main | 4 sign, 3:0 code | code 15 | main tap |
| 2 | post1 | 4 sign, 3:0 code | 0 | first post tap |
| 3 | post2 | 4 sign, 3:0 code | 0 | second post tap |
| 4 | post3 | 4 sign, 3:0 code | 0 | third post tap |
| 5 | control | 0 nrz, 2:1 pattern, 3 start | 0 | nrz 1 selects NRZ. Pattern 0 is the word input, 1 PRBS7, 2 PRBS31 and 3 PRBS7. Writing start as 1 starts training (reads 0), and writing start as 0 during training aborts it |
| 6 | status | 0 training, 1 done, 2 cannot_open, 3 clamp_refused, 4 overrun, 5 starved, 6 write_refused | 0 | read only. A write to this address clears clamp_refused, overrun and write_refused, and a flag raised in the same cycle stays set |
| 7 | timeout | 7:0 | 9 | training length in units of 256 x 64 ck312 cycles (0 is read as 1), taken at the start |

After reset the main tap sits alone at code 15. On the specified 16 dB channel the far-end eye at
these codes is closed and the far end decides bits wrong, so train the taps, or write them, before
the lane carries data. A write that would take the tap currents past 26.4 mA (360 code units) is
refused and sets clamp_refused. A tap write takes effect on the second ck312 edge after its strobe,
and one in the cycle right after an accepted tap write is refused, so leave an idle cycle between
them.

From the start strobe to the edge where training falls, the trainer owns the taps and the mode.
A tap write in that time is refused and sets write_refused, and so is a control write with start
set or with another nrz or pattern. A control write with start clear aborts training, and its nrz
and pattern fields are not applied.

Training ends at its time-out, timeout x 256 x 64 ck312 cycles after the start, whether or not
messages arrive. The reset time-out of 9 is 471.9 us at 312.5 MHz, in which a back channel at the
full rate (one message per 64 cycles) delivers 2304 messages, 256 more than the trainer needs. The
trainer moves the side taps by sign-sign votes, then averages its codes over 1024 messages received
after a settling count of 1024, and leaves that mean on the taps, rounded to the nearest code, or
towards zero where the nearest codes would pass the clamp. done rises
at the time-out. If fewer than 2048 messages arrived, starved is set and the taps keep the codes
they had before the start. Otherwise cannot_open is set when the eye-open bit of the last message
is clear. A far end at 45 % of the full rate needs a time-out of at least 18. Transmitter logic,
Training, gives the vote rules.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `layout/` | the output stage's layout script, its current-density check and the script that plots it |
| `spice/` | hand-written levels above the cells (mux2, tree8, ff_chain, div_chain, cmos_branch, cmos_rank, ffe, tx_core) |
| `rtl/` | SystemVerilog logic, one module a file |
| `benches/` | ngspice block benches and their post scripts, the taps and current-density benches and the logic bench's wrapper |
| `leodub/` | channel model, clock runs, the lane bench (`lane.py`), the model bench's block runs (`block_runs.py`), model, trainer loop, logic bench, measurements |
| `flow/` | the logic's OpenROAD flow script, its configuration and SDC |
| `ibis/` | the generated IBIS file and its check points |
| `ami/` | the AMI FFE model and its parameter file |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `sweeps/` | crossed-corner configurations and the output stage sizing study, outside CI |
| `tests/` | unit tests, and the planted faults in `tests/faults` |
| `doc/` | datasheet, design review, design notes, timing, logic and plots |

## Packages

The Python model and scripts use numpy, scipy, scikit-rf and matplotlib, the logic bench uses
cocotb on Icarus Verilog, the IBIS test and the AMI agreement use pyibis-ami (its IBIS parser and
its AMI loader), and the tests use pytest, at the versions in `requirements.txt`. The output stage's
layout script, its current-density check and the layout plots use KLayout's Python module
(`klayout`), which the machine's Python carries with KLayout and `requirements.txt` does not
install. The AMI model is built with g++,
which CI installs if it is missing.

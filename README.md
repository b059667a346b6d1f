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
 lvl_up x8 --> CML 8:1 tree (ck1g25 master phase, ck2g5, ck5) --> ff_chain on ck10 (pre, main, post1..3)
                                                          |
             tap_dac x5 (4-bit, sign) --> tap_pre x5 --> out_stage (drawn, rppd 50 ohm) + pad_esd
                                                          |
                            channel (20 cm stripline + 1 m twinax, 16 dB at 5 GHz)
                                                          |
                                           bench receiver (200 fF, 100 ohm)

 ck10 (bench, 50 ohm) --> clk_in --> div_chain (ck5 ... ck156) --> lvl_down (ck625, ck312, ck156)
 rst (CMOS) --> lvl_up --> one ck10 flip-flop --> every cml_div2
```

The tap codes come from the trainer. At each corner the lane and model benches take every tap's
far-end step response from its own flip-flop at operating codes, run the same tap_trainer RTL in
Icarus around the model, and put the codes it finds on the lane.

## Results

Every figure below comes from the schematic, with the kit's models at the named corner, and none
from an extracted layout, because no block is drawn yet. They come from the CI run of
`signoff run signoff/leodub.toml` on commit aac0336, unless a line names another run. That CI
run took 32 minutes of wall time on 8 cores and ended `SIGNOFF OPEN`, with every failure in
`signoff/pending`.

### Lane

The lane bench carries precoded PRBS7 through the lane register, one CMOS branch, the level
shifters, the 8:1 tree, the flip-flop chain, the five taps, the pads and the channel, and compares
serial bits 40 to 166 after fill. Before the clocks run the flip-flop chain holds one symbol, so
the far end is still recovering from it through the compared bits. The lane keeps this start-up in
its figures, and the model reproduces it by adding the held symbol as one term from its settled
level. A short run proves no low error rate: ngspice's devices are silent in transient, so the
error counts are counts over the compared bits and nothing more.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors over 127 compared bits | 0 | 0 | 0 | 0 | 0 at every corner |
| Smallest sub-eye height at the far-end pad (mV) | 81.1 | 85.5 | 87.2 | 76.2 | at least 40 at slow |
| Sub-eye width (UI) | 0.51 | 0.51 | 0.59 | 0.57 | at least 0.3 at slow |
| Word bit 0, ck312 edge to pad as main cursor (ns) | 4.29 | 4.19 | 4.37 | 4.22 | at most 8 at slow |
| Lane power, one CMOS branch inside (mW) | 441 | 382 | 517 | 358 | energy goal |
| Model sub-eye over the same bits (mV) | 81.0 | 89.3 | 86.2 | 81.0 | |
| Model against the lane (%) | 0.1 | 4.4 | 1.2 | 6.3 | at most 20 |
| Trained codes (pre, main, post1, post2, post3) | -4, 15, 14, -12, -1 | -4, 15, 15, -13, -1 | -1, 15, 12, -12, -4 | -1, 15, 14, -12, -3 | |
| CPU time of the bench (s) | 896 | 925 | 1156 | 855 | 1200 (own aim) |

The lane power includes one CMOS branch of eight. `cpu_s` counts every ngspice run of the bench,
failed tries at an operating point among them, and leaves out the trainer's Icarus run.

### Model

The model is a peak-distortion analysis over every cursor of the tap responses down to 0.1 % of
the peak, at the trainer's codes, less a voltage budget (rsil load mismatch at 3 sigma and the
output stage's noise from a `.noise` run) and a timing budget (the spread of the main predriver's
output over a PRBS7 pattern). It also prints the least-squares reference codes and the widest
peak-distortion eye that the codes inside the spans and the 24 mA clamp can give.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Trained codes | -4, 15, 14, -12, -1 | -4, 15, 15, -13, -1 | -1, 15, 12, -12, -4 | -1, 15, 14, -12, -3 | |
| Peak-distortion eye at these codes (mV) | 23.64 | 31.37 | 40.19 | 29.11 | |
| Timing budget, main predriver spread (ps) | 3.1 | 5.6 | 3.1 | 3.9 | |
| Offset budget, load mismatch 3 sigma (mV) | 1.04 | 1.27 | 0.85 | 1.02 | |
| Noise budget at 1e-12 (mV) | 1.54 | 1.79 | 1.29 | 1.68 | |
| Model sub-eye height (mV) | 18.4 | 22.9 | 36.5 | 25.2 | at least 40 at slow |
| Model sub-eye width (UI) | 0.17 | 0.13 | 0.29 | 0.23 | at least 0.3 at slow |
| Least-squares codes | -4, 15, 13, -12, -3 | -5, 15, 13, -12, -3 | -3, 15, 12, -13, -2 | -3, 15, 11, -12, -3 | |
| Searched codes | -3, 15, 15, -13, -5 | -4, 15, 15, -12, -8 | -2, 15, 13, -13, -4 | -2, 15, 13, -12, -5 | |
| Peak-distortion eye at the searched codes (mV) | 52.88 | 52.79 | 51.37 | 47.34 | |
| Estimate at 1e-12, 1 mV rms noise, 1 ps rms jitter (mV) | -19.0 | -17.4 | 5.4 | -7.4 | stretch, at least 20 |
| CPU time of the bench (s) | 223 | 265 | 189 | 225 | |

The model's eye at slow misses its row. The trainer's zero-forcing rule leaves the channel's
skin-effect tail in place, while the searched codes pull it down with a more negative post3. The
row stands in `signoff/pending` with what was tried.

### Taps and output stage

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Main tap alone at full code into 100 ohm (mVppd) | – | 572 | – | – | at least 400 at slow |
| Smallest side tap span, either sign, of main | 0.397 | 0.398 | 0.392 | 0.397 | at least 0.3 |
| Smallest code step of any side tap (LSB) | 0.90 | 0.91 | 0.86 | 0.90 | at least 0 |
| Main predriver settling in one UI (%) | 96.9 | 92.1 | 98.1 | 94.8 | at least 90 |
| Predriver forward Vbc (V) | 0.170 | 0.233 | 0.102 | 0.131 | at most 0.3 at tt, slow, cold |
| Quad forward Vbc at the clamp (V) | 0.063 | 0.225 | -0.056 | -0.003 | at most 0.3 at tt, slow, cold |
| Quad Vce (V) | 1.528 | 1.347 | 1.673 | 1.590 | at most 2.2 at tt, slow, cold |
| Largest sg13_lv terminal voltage in the output stage (V) | 1.212 | 1.152 | 1.271 | 1.150 | at most 1.32 |

Spans and steps are the worst over 10 fixed-seed mismatch samples at each corner. A dash marks a
corner where the row is not held and its bench printed no nominal figure. The full-scale
tap currents are pre 4, main 10, post1 6, post2 6 and post3 4 mA, and the tap sum is clamped at
24 mA.

### Clock and data path

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Tree capture distance from a branch transition (ps) | 356 | 194 | 226 | 230 | at least 150 |
| ck10 edge on which the dividers leave reset | 1 | 1 | 1 | 1 | exactly 1 |
| ck625 duty cycle (%) | 50.3 | 49.6 | 50.7 | 49.4 | at least 45 and at most 55 |
| Divider forward Vbc (V) | 0.280 | 0.268 | 0.292 | 0.262 | at most 0.3 |
| Divider Vce (V) | 1.177 | 1.103 | 1.204 | 1.190 | at most 1.6 |
| Divider tail Vds (V) | 0.705 | 0.711 | 0.756 | 0.498 | at least 0.25 |
| Tree order errors over 32 bits | 0 | 0 | – | 0 | at most 0 at tt, slow, cold |
| Latch forward Vbc, transient peak (V) | 0.323 | 0.331 | – | 0.323 | at most 0.3 at slow, cold |
| Latch Vce (V) | 1.248 | 1.169 | – | 1.301 | at most 1.6 at slow, cold |
| Latch tail Vds (V) | 0.652 | 0.636 | – | 0.437 | at least 0.25 at slow, cold |
| CMOS branch and lvl_up errors over 24 bits | 0 | 0 | 0 | 0 | at most 0 |

### Logic

| Figure | Value | Limit |
|---|---|---|
| Bench failures | 0 | at most 0 |
| Cases run | 12 | at least 2 |
| Unknown output bits after reset | 0 | at most 0 |
| Word clocks added by the logic | 1 | at most 2 |

`signoff/pending` lists every row that is not met or not built, with its reason, and CI prints it.
The far-end eyes of the tt and slow lane runs are in `doc/plots/eye_tt.png` and
`doc/plots/eye_slow.png`, and the channel's loss in
`doc/plots/channel_loss.png` (from the channel model). The corner and crossed-corner runs, and the
CPU time of the lane, are recorded in `doc/design_notes.md`. The clock boundaries are tabled in
`doc/timing.md`.

## Set-up and use

You need the machine's tools: ngspice, xschem, KLayout, Icarus Verilog, the IHP SG13G2 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is listed in `signoff/pending`.

Two commands do all the set-up:

```
python3 -m pip install -r requirements.txt
make
```

`make` netlists every xschem cell into `build/xschem`, draws the output stage into
`build/gds/out_stage.gds` with KLayout, and writes the channel's ngspice view into `build/channel`.
Two sign-off configurations use them. `signoff/leodub.toml` holds the lane, the model and every
block bench, and simulates the output stage from its drawn layout. `signoff/out_stage.toml` holds
the drawn output stage alone, with signoff's DRC, LVS and extraction, its own return-loss row and
the layout fault. The pads and their ESD diodes stay a schematic cell (`pad_esd`) beside the drawn
block, because Magic cannot extract the kit's ESD devices and the kit's bondpad model is empty. To run the lane at the typical corner and print its figures:

```
make lane-tt
```

To run the tests as CI does (unit tests, then `signoff run` on every configuration, then the
pending list):

```
bash .ci/run
```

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
| done | out | 1 | training ended at its time-out |
| cannot_open | out | 1 | training ended with the far end's eye-open bit clear |
| clamp_refused | out | 1 | a tap write was refused (sticky) |

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | pre | 4 sign, 3:0 code | 0 | pre tap |
| 1 | main | 4 sign, 3:0 code | code 15 | main tap |
| 2 | post1 | 4 sign, 3:0 code | 0 | first post tap |
| 3 | post2 | 4 sign, 3:0 code | 0 | second post tap |
| 4 | post3 | 4 sign, 3:0 code | 0 | third post tap |
| 5 | control | 0 nrz, 2:1 pattern, 3 start | 0 | nrz 1 selects NRZ. Pattern 0 is the word input, 1 PRBS7, 2 PRBS31 and 3 PRBS7. Writing start as 1 starts training (reads 0) |
| 6 | status | 0 training, 1 done, 2 cannot_open, 3 clamp_refused, 4 overrun | 0 | read only. Any write clears clamp_refused and overrun |
| 7 | timeout | 7:0 | 8 | training length in units of 256 messages (0 is read as 1) |

After reset the main tap sits alone at code 15, so a lane sends data before it is trained. A write
that would take the tap currents past 24 mA is refused and sets clamp_refused.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `layout/` | the output stage's layout script and the script that plots it |
| `spice/` | hand-written levels above the cells (mux2, tree8, ff_chain, div_chain, cmos_branch, cmos_rank, ffe, tx_core) |
| `rtl/` | SystemVerilog logic, one module a file |
| `benches/` | ngspice block benches, the taps bench and the logic bench's wrapper |
| `leodub/` | channel model, clock and lane runs, model, trainer loop, logic bench, measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `sweeps/` | crossed-corner configurations, outside CI |
| `tests/` | unit tests, and the planted faults in `tests/faults` |
| `doc/` | design review, design notes, timing, logic and plots |

## Packages

The Python model and scripts use numpy, scipy, scikit-rf and matplotlib, the logic bench uses
cocotb on Icarus Verilog, and the tests use pytest, at the versions in `requirements.txt`.

# Leodub datasheet

Leodub is a 10 Gb/s transmitter slice in IHP SG13G2. You give it a 64-bit word every 6.4 ns
(156.25 MHz), and it sends the word bit 0 first over one differential lane. A 5-tap current-mode
FFE shapes the pulse at the far end of a 16 dB channel to the 1+D duobinary target, and a precoder
in the logic makes each received bit equal to the far end's magnitude decision. The logic trains
the side taps from the far end's back-channel messages. The fast path is npn13G2 CML at
VCC = 2.5 V, and bias, control and the slow serialiser are sg13_lv CMOS at VDD = 1.2 V.

```
 word[63:0] --> tx_logic: PRBS7/31, precoder, 64-to-32, tx_regs, tap_trainer (ck312, ck156 phase)
        |  lane register, 32 lanes at 312.5 Mb/s (kit flip-flops, ck312)
        v
 cmos_rank: 8 branches of two 2:1 latch-mux ranks (ck312, ck625)
        |  8 x 1.25 Gb/s
        v
 tx_core:
   lvl_up x8 --> CML 8:1 tree (ck1g25, ck2g5, ck5) --> ff_chain on ck10 (pre, main, post1..3)
                                                          |
             tap_dac x5 (4-bit, sign) --> tap_pre x5 --> out_stage (drawn, rppd 50 ohm) + pad_esd
                                                          |
                                             padp, padn to the channel
   ck10 (ckinp, ckinn) --> clk_in --> div_chain (ck5 ... ck156) --> lvl_down (ck625, ck312, ck156)
   rst (CMOS) --> lvl_up --> one ck10 flip-flop --> every cml_div2
```

## Ports

### Analog slice

The analog slice is the subcircuit `tx_core`. Taps are numbered k = 0 to 4 for pre, main, post1,
post2 and post3.

| Port | Direction | Supply domain | Description |
|---|---|---|---|
| ckinp, ckinn | in | VCC (CML) | 10 GHz differential clock, terminated in clk_in |
| rst | in | VDD (CMOS) | reset of every clock divider, active high |
| iref | in | VDD | 100 uA reference current into the pin, mirrored to every tail and DAC |
| lane0 to lane7 | in | VDD (CMOS) | 1.25 Gb/s streams from cmos_rank outputs y0 to y7. lane j carries the serial bits whose index is j modulo 8 |
| codek_0 to codek_3 | in | VDD (CMOS) | static 4-bit magnitude of tap k, bit 0 first (tap_codes bits 4k to 4k+3 of tx_logic) |
| signk | in | VDD (CMOS) | sign of tap k, 1 inverts the tap (tap_signs bit k) |
| ck625 | out | VDD (CMOS) | 625 MHz clock to the 8 second-rank latch-muxes of cmos_rank |
| ck312 | out | VDD (CMOS) | 312.5 MHz clock to the lane register, the 16 first-rank latch-muxes of cmos_rank and the clock root of tx_logic |
| ck156 | out | VDD (CMOS) | 156.25 MHz word phase to the input buffer of tx_logic |
| padp, padn | out | VCC | differential output, one 50 ohm rppd load to VCC on each pad, into a 100 ohm differential line |
| vcc | supply | VCC | 2.5 V for the CML path, the output stage and the level shifters |
| vdd | supply | VDD | 1.2 V for bias, tail DACs and the CMOS side of the level shifters |
| vss | supply | | ground |

The CMOS rank (`cmos_rank`) sits between the logic and `tx_core`. It takes lanes l0 to l31 from
the lane register, ck312 and ck625 from `tx_core`, and drives y0 to y7 into lane0 to lane7. It runs
from VDD. Branch j takes lanes j, j+8, j+16 and j+24 and sends them in that order.

lvl_down drives each clock output through a CMOS buffer of four inverters, sized for the whole load
of ck312 (637 fF with wiring). ck625 (251 fF) and ck156 (52 fF) use the same cell and switch faster.
The capture phase of the CML tree was chosen with these loads, so the clock outputs must not carry
other loads. Inside `tx_core` the tree's first rank captures the 1.25 Gb/s lanes on the falling edge
of the slave latch's ck1g25, and rank 2 captures on the falling ck2g5 edge. At tt each lvl_down
draws 0.645 mA from VCC and, from VDD, 0.692 mA on ck625, 0.534 mA on ck312 and 0.254 mA on ck156
(cml_clock bench in the CI run on fb70cff, schematic).

### Logic

The logic is the SystemVerilog module `tx_logic`. It runs on ck312 from VDD.

| Port | Direction | Width | Description |
|---|---|---|---|
| ck312 | in | 1 | logic clock, 312.5 MHz |
| ck156 | in | 1 | word phase from the divider, toggles on the ck312 rise, registered on the falling ck312 edge |
| rst | in | 1 | asynchronous reset, active high |
| word | in | 64 | your data, taken on each load edge when the pattern is the word input |
| reg_write | in | 1 | register write strobe, one ck312 cycle |
| reg_address | in | 3 | register address |
| reg_write_data | in | 8 | register write data |
| reg_read_data | out | 8 | register read data for reg_address (combinational) |
| message_valid | in | 1 | back-channel message strobe, one ck312 cycle |
| message | in | 17 | back-channel message |
| lane | out | 32 | lane register, bit L to cmos_rank lane L |
| tap_codes | out | 20 | 4-bit code of each tap, pre in bits 3:0, then main, post1, post2, post3 |
| tap_signs | out | 5 | sign of each tap in the same order, 1 inverts the tap |
| training | out | 1 | the trainer drives the taps |
| done | out | 1 | training ended at its time-out or was aborted |
| cannot_open | out | 1 | training ended with enough messages and the far end's eye-open bit clear |
| clamp_refused | out | 1 | a tap write past the clamp or right after a code change was refused (sticky) |

## Registers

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

After reset the main tap sits alone at code 15. On the 16 dB channel of Operating conditions the
far-end eye at these codes is closed and the far end decides bits wrong, so train the taps, or
write them, before the lane carries data. A tap at code c draws c/15 of its full-scale current (pre
4.4 mA, main 11 mA, post1 6.6 mA, post2 6.6 mA and post3 4.4 mA). A tap write that would take the
sum past 26.4 mA (360 code units) is refused, leaves the register as it was and sets clamp_refused.
A tap write takes effect on the second ck312 edge after its strobe. Leave at least one idle cycle
between two tap writes, because a tap write right after an accepted one is refused and sets
clamp_refused. From the start strobe to the edge where training falls, tap writes are refused and
set write_refused, and so are control writes with start set or with another nrz or pattern.

## Clock and reset

1. Apply VCC, VDD and the 100 uA into iref.
2. Start the 10 GHz clock on ckinp and ckinn. The benches drive it DC-coupled at clk_in's own
   common mode (0.744 VCC) through 50 ohm a side, as a sine of 0.8 Vppd open circuit.
3. Hold rst high on `tx_core` and on `tx_logic`. In reset every divider output is low, and the
   divided clocks stop.
4. Release rst on `tx_core`. The dividers start on the first ck10 rising edge after the one that
   releases the reset flip-flop, and that edge sets every divider output high. The divided
   clocks follow that edge by the delays given in Timing, Clock delays.
5. Release rst on `tx_logic` at any time, ck312 running or not. The logic asserts its reset at
   once and releases it on the second ck312 rising edge after rst falls, through its own
   two-flip-flop synchroniser.
6. Select the pattern and mode in control. The logic takes a new word on every load edge that
   ck156 marks.

The lane register holds bits 0 to 31 of a word one ck312 cycle after the load edge that takes it,
and bits 32 to 63 one cycle later (the logic bench counts this as 1 word clock). Bit 0 reaches the
pad as main cursor 4.150 to 4.421 ns after the ck312 edge that loads it into the lane register
(lane bench in the CI run on fb70cff, extracted stage, all four corners). The latch-mux ranks of
`cmos_rank` have no reset, so the symbols sent before the first load are undefined.

The capture margin at each clock boundary and the reset retiming are given in Timing.

## Training

1. Write the mode (duobinary or NRZ) to control and, for another length than the reset time-out
   of 9 units (471.9 us), write timeout.
2. Write the side taps that training should start from, or leave them at 0.
3. Write control with start set. The trainer sets main to 15 and starts from the side taps in the
   registers, or from 0 if those taps would pass the clamp. training is asserted.
4. Send one back-channel message at most every 64 ck312 cycles, with message_valid high for one
   cycle. While training runs the pattern is PRBS7, whatever the pattern field says.
5. timeout x 256 x 64 ck312 cycles after the start, training is deasserted and done is asserted.
   If at least 2048 messages arrived, the trained codes are written to the tap registers on the
   same edge, and cannot_open is asserted if the eye-open bit of the last message is clear.
   Otherwise starved is set and the tap registers keep the codes they had before the start.

The trainer moves the side taps by sign-sign votes for the first 1024 messages, averages its codes
over the next 1024, and then holds that mean until the time-out. The mean is rounded to the
nearest code, or towards zero where the nearest codes would pass the clamp, which keeps it inside
the clamp. With the reset time-out a far end at the full rate sends
2304 messages, 256 more than training needs. The time-out counts cycles, not messages, so a far end
that sends nothing ends in done and starved. A far end at 45 % of the full rate (one message per
142 cycles) needs a time-out of at least 18.

Writing control with start clear during training aborts it. done is asserted without cannot_open
or starved, and the tap registers keep the codes they had before the start.

A message that arrives sooner than 64 cycles after the last one is dropped and sets overrun.
Messages are ignored while training is not running. A trainer step that would pass code 15 or the
26.4 mA clamp is refused. cannot_open tells you that the far end still decided some bits wrong at the
time-out. In the logic bench it is raised on a 40 dB channel, which no code setting opens, and in
none of the trainable cases. You can write other codes once training has ended.

| Bits | Field | Outer sample (kind 0) | Middle sample (kind 1) |
|---|---|---|---|
| 16 | kind | 0 | 1 |
| 15 | above | 1 when the sample's magnitude is above the outer target | 1 when the sample has the same sign as the reference sample |
| 14 | eye_open | 1 when the far end decides every bit right | same |
| 13:7 | index | PRBS7 index of the sample's data bit | same |
| 6:0 | reference | ignored | PRBS7 index of the nearest outer sample before this one |

PRBS7 index 0 is the first bit that the generator produces after reset. The far end keeps its own
outer target and moves it one step towards each outer sample's magnitude. A sample is outer when
the data bit at its PRBS7 index is 1 and middle when it is 0, and in NRZ mode every sample is
outer. That bit is the one sent, which the far end knows once it has locked to the PRBS7. It is
not the far end's own decision, because the eye is closed at the reset codes. eye_open compares
the far end's decisions with the same sent bits. The vote rules for each tap are given in
Transmitter logic, Training.

The logic bench's training cases use a far end that samples 20 ps before the peak of the main
tap's single-bit pulse at the far end (channel model with ideal tap currents). A far end that
samples well after that peak can end training with cannot_open.

## Operating conditions

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| VCC | 2.375 V | 2.5 V | 2.625 V |
| VDD | 1.14 V | 1.2 V | 1.26 V |
| Temperature | -20 C | 27 C | 105 C |
| Bit rate | | 10 Gb/s | |
| Reference current into iref | | 100 uA | |
| Tap current sum | | | 26.4 mA |

Every figure below is from one of four corners.

| Corner | MOS | res, cap, hbt | VDD | VCC | Temperature |
|---|---|---|---|---|---|
| tt | tt | typ | 1.2 V | 2.5 V | 27 C |
| slow | ss | wcs | 1.14 V | 2.375 V | 105 C |
| fast | ff | bcs | 1.26 V | 2.625 V | -20 C |
| cold | ss | wcs | 1.14 V | 2.375 V | -20 C |

The cold corner is the headroom case of the stacked CML, with the highest Vbe at the lowest
supply. Each pad load is rppd, 50.0 ohm at tt, 55.4 ohm at slow and 45.0 ohm at fast. The
specification names rsil loads, but rsil (3100 ppm/K) spans 36.8 to 70.9 ohm over the corners,
and no drawn rsil value meets 8 dB of return loss at both ends of that range with the stage's
wiring (39 ohm reaches 7.75 dB), so the loads are rppd (170 ppm/K).

The channel is the project's own model of 20 cm of stripline and 1 m of twinax, 16.0 dB at 5 GHz
without pads, with 200 fF of pad and ESD at each end and a 100 ohm differential receiver. No
compliance with a standard is claimed.

## Results

The figures come from ngspice with the kit's models at the named corner, in the CI run on commit
fb70cff, unless a line names another run. That run exited 0 after 45.2 minutes of wall time on 8
cores and 200.8 CPU minutes. `signoff/leodub.toml` ended `SIGNOFF OPEN`, with 39 of its 45 spec rows
met and its goal and three planted faults passed, and `signoff/out_stage.toml` ended `SIGNOFF PASS`.
The rows it missed are listed in What is not met. The last whole CI run, on commit 20a28e0 with
the same circuits, printed the same lane, model, return-loss and energy figures and the same
verdicts. The output stage is simulated from its drawn
layout (Magic's capacitance extraction) in every bench that holds it, and every other block from its
schematic with estimated wire loads. Each table says which.

### Lane

The lane bench carries precoded PRBS7 through the lane register, one CMOS branch, the tree, the
flip-flop chain, the drawn output stage, the pads and the channel, and compares serial bits 40 to
166. A run this short proves no low error rate, and ngspice's devices are silent in transient, so
an error count is a count over the 127 compared bits and nothing more. The lane also gives the
tree's capture distances from its own transient. The table comes from the lane bench in the CI run
on fb70cff.

| Figure (extracted stage) | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors over 127 compared bits | 0 | 0 | 0 | 0 | 0 at every corner |
| Smallest sub-eye height at the far-end pad (mV) | 92.7 | 88.2 | 100.2 | 91.4 | at least 40 at slow |
| Sub-eye width (UI) | 0.56 | 0.59 | 0.57 | 0.59 | at least 0.3 at slow |
| Word bit 0, ck312 edge to pad as main cursor (ns) | 4.310 | 4.150 | 4.421 | 4.172 | at most 8 at slow |
| Lane power, one CMOS branch inside (mW) | 467 | 394 | 546 | 373 | |
| Trained codes (pre, main, post1, post2, post3) | -5, 15, 15, -13, -3 | -2, 15, 10, -12, -3 | -1, 15, 13, -14, -5 | -3, 15, 10, -13, -2 | |

### Model

The model is a peak-distortion analysis at the trainer's codes over every cursor of the tap
responses, which come from transistor runs that hold the drawn output stage. It subtracts a voltage budget
(load and tail DAC mismatch at 3 sigma, and the output stage's noise at 1e-12) and a timing budget,
which moves the main tap alone over the main predriver's spread on a PRBS7 pattern and samples at
the phase whose worst height over that window is largest. The same figures at the codes searched
inside the spans and the clamp are the output stage's design target. A rate from the model is an
estimate.

The estimate at 1e-12 is a statistical eye at the same sampling phase and codes. Every cursor of
the response down to 0.1 % of its peak adds a two-point distribution, none folded into a last
cursor, and the sum gets Gaussian noise (1 mV rms with the output stage's own) and 1 ps rms of
jitter through each cursor's slope. The figure is the smallest of the upper, lower and |y| sub-eyes
at 1e-12. The offsets and the tail DAC mismatch are fixed for a part, so they come off its height as
in the eye figure, and the main predriver's spread is taken at its worst shift of the main tap. The
noise budget is not subtracted again.

| Figure (model) | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Peak-distortion eye at the trained codes (mV) | 47.13 | 46.83 | 59.49 | 45.55 | |
| Model sub-eye height (mV) | 40.0 | 38.3 | 52.6 | 38.5 | at least 40 at slow |
| Model sub-eye width (UI) | 0.25 | 0.28 | 0.31 | 0.33 | at least 0.3 at slow |
| Sub-eye height at the searched codes, every budget (mV) | 47.6 | 40.8 | 54.3 | 46.3 | own target, at least 44 at slow |
| Sub-eye width at the searched codes, every budget (UI) | 0.28 | 0.29 | 0.31 | 0.32 | own target, at least 0.33 at slow |
| Model over the lane's compared bits (mV) | 104.3 | 90.8 | 107.2 | 94.5 | |
| Model against the lane (%) | 12.5 | 2.9 | 7.1 | 3.4 | at most 20 |
| Statistical estimate at 1e-12, 1 mV rms noise and 1 ps rms jitter (mV) | 80.0 | 72.3 | 90.7 | 69.8 | stretch, at least 20 |

The table comes from the model bench in the CI run on fb70cff, at the codes that its own trainer run
found, which are the lane's codes at every corner. The two rows over the lane's compared bits come
from the lane bench in the same run. The trained codes move by an LSB or more between runs whose tap
responses differ by a fraction of a millivolt, so the figures at the trained codes can move by
several millivolts from one run to the next. The statistical estimate counts 81 to 85 cursors a
corner and 1.005 to 1.009 mV rms of noise, 1 mV with the circuit's own. It lies well above the
peak-distortion figure, because the tail's many small cursors rarely line up.

### Taps and output stage

| Figure (extracted stage) | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| Main tap alone at full code into 100 ohm (mVppd) | 603 | 566 | 637 | 564 | at least 400 at slow |
| Smallest side tap span, either sign, of main | 0.385 | 0.391 | 0.361 | 0.379 | at least 0.3 |
| Smallest code step of any side tap (LSB) | 0.82 | 0.87 | 0.53 | 0.73 | at least 0 |
| Main predriver settling in one UI (%) | 98.2 | 94.7 | 94.5 | 96.5 | at least 90 |
| Differential return loss to 5 GHz, lowest (dB) | 8.56 | 8.14 | 8.96 | 8.28 | at least 8 |
| Pad node at 5 GHz, half-circuit, larger of two code settings (fF) | 536 | 532 | 520 | 539 | at most 380 (own budget, not met) |
| Output stage alone, return loss to 5 GHz (dB) | 9.08 | 8.33 | 9.15 | 8.64 | at least 8 |
| Largest current over the kit's limit in the drawn metal | 0.705 | 0.632 | 0.783 | 0.633 | at most 1 |

Every row comes from the CI run on fb70cff, the last two from `signoff/out_stage.toml`, except the
main tap's swing at tt, fast and cold. That run measured the main tap without mismatch at slow
alone, so those three figures come from the CI run on c36b671. Spans and steps are
the worst of 10 fixed-seed mismatch samples at each corner. The return loss is the lower of two
code settings, main alone at code 15 and a fixed trained setting (-4, 15, 14, -12, -1, 23.9 mA).
In the CI run on fb70cff the output stage covers 8920 um2, with no DRC violation and an LVS match
of 22 devices and 24 ports. Its metal carries at most 0.78 of the kit's current-density limit at
105 C, at the clamp in the worst static pattern. The full-scale tap currents are 1.1 times the
first design's, chosen by a study of the main predriver's spread and settling, the model's eye and
the return loss at slow (design notes, Output stage sizing study).

### CMOS rank, clocks and logic

The rank takes ck625 and ck312 from lvl_down on their whole loads. The capture distances come from
the lane bench, and the latch rows from the cml_data bench, which clocks the tree and the
flip-flop chain from clk_in and the divider chain as `tx_core` does. cml_data does not run at
fast, where its rows do not apply. Every figure comes from the CI run on fb70cff.

| Figure (schematic) | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| cmos_rank errors over 256 bits, 32 on each of 8 outputs | 0 | 0 | 0 | 0 | 0 |
| Power of the rank and its lane register (mW) | 1.069 | 0.948 | 1.223 | 0.938 | |
| Tree capture distance from a branch transition, first rank (ps) | 336.8 | 173.2 | 167.2 | 199.6 | at least 150 |
| Rank 2 capture distance from a first-rank transition (ps) | 152.6 | 137.6 | 163.6 | 145.3 | |
| ck10 edge on which the dividers leave reset | 1 | 1 | 1 | 1 | exactly 1 |
| ck625 duty cycle (%) | 50.6 | 49.7 | 51.0 | 49.6 | 45 to 55 |
| Tree order errors over 32 bits | 0 | 0 | – | 0 | 0 at tt, slow, cold |
| Latch forward Vbc, transient peak (V) | 0.319 | 0.304 | – | 0.296 | at most 0.3 at slow, cold (own row, not met at slow) |
| Latch tail Vds (V) | 0.643 | 0.631 | – | 0.444 | at least 0.25 at slow, cold |

| Figure (logic bench, Icarus, CI run on fb70cff) | Value | Limit |
|---|---|---|
| Bench failures | 0 | at most 0 |
| Cases run | 21 | at least 2 |
| Unknown output bits after reset | 0 | at most 0 |
| Word clocks added by the logic | 1 | at most 2 |

| Figure (kit's OpenROAD flow, routed tx_logic with extracted wiring, 5 % derate, flow bench in the CI run on fb70cff) | Value | Limit |
|---|---|---|
| Detailed-route violations | 0 | 0 |
| Setup slack at the slow Liberty corner (ns) | 0.058 | at least 0 |
| Hold slack at the slow Liberty corner (ns) | 0.139 | at least 0 |
| Setup slack at the fast Liberty corner (ns) | 0.759 | at least 0 |
| Hold slack at the fast Liberty corner (ns) | 0.067 | at least 0 |

The routed logic holds 7,340 cells (fill left out) and 112,335 um2 of cell area, and closes the 3.2
ns ck312 period at the slow Liberty corner (1.08 V, 125 C). The lane outputs are timed against the
falling ck312 edge on which the first rank captures, with 0.3 ns of setup and 0.1 ns of hold, and
they keep 0.138 ns of setup slack at slow. The setup and hold figures include the recovery and
removal checks from the reset synchroniser to every reset pin (at least 0.515 ns and 0.346 ns). rst
is untimed only up to the synchroniser's own set pins.

## Energy per bit

The energy per bit is (lane power + 7/8 of the rank power) / 10 Gb/s at tt, which is
(466.66 mW + 0.875 x 1.069 mW) / 10 Gb/s = 46.8 pJ/bit against at most 60 pJ/bit (CI run on
fb70cff). The lane's power holds one CMOS branch of eight, which is why 7/8 of the rank's power is
added.

The block benches print their own supply currents. The table gives them at tt from the CI run on
fb70cff.

| Block | Bench | Source | VCC current (mA) | VDD current (mA) | Power (mW) |
|---|---|---|---|---|---|
| clk_in | cml_clock | schematic | 14.27 | | 35.7 |
| div_chain with its reset retiming, and a bias cell | cml_clock | schematic | 23.68 | | 59.2 |
| lvl_down, three converters with their clock buffers | cml_clock | schematic | 1.93 | 1.48 | 6.6 |
| 8:1 tree | cml_data | schematic | 59.83 | | 149.6 |
| ff_chain | cml_data | schematic | 23.79 | | 59.5 |
| FFE and bias, taps at the 26.4 mA clamp | tap_headroom | extracted stage | 53.88 | 2.01 | 137.1 |
| CMOS branch and its lvl_up, one of eight | cmos_blocks | schematic | | | 2.35 |
| Lane (the blocks above, with one CMOS branch) | lane | extracted stage | | | 466.66 |
| CMOS rank and lane register | cmos_rank | schematic | | | 1.069 |

With the CMOS row counted eight times, the block rows add up to 466.4 mW, close to the lane's
466.66 mW. They are separate measurements. The FFE row is taken at the 26.4 mA clamp, where the tt
lane's codes draw 25.7 mA, the cml_clock and tap_headroom benches each hold a bias cell, and each
bench loads its block with its own estimate of the next stage.

## IBIS and AMI models

The IBIS file `ibis/leodub.ibs` (IBIS 5.0) describes each pad as one single-ended Open_sink driver,
and the two pads form a differential pin. Each pad has only its on-die rppd load to VCC and no
pullup device, so the file holds a [Pulldown] table and no [Pullup], with ground-clamp and
power-clamp I-V tables, C_comp, a ramp, and rising and falling waveforms into 50 ohm to VCC and to
ground, with tt as typ, slow as min and fast as max. The buffer is the main tap at code 15 with
every other tap at code 0, which are the register block's reset codes. The file is written by
`make ibis` from the ibis bench, which runs ngspice on the extracted output stage with the
schematic predrivers, tail DACs, bias and ESD at each of the three corners. For the waveforms the
main predriver's two inputs are switched in antiphase between VCC and VCC - 0.3 V by sources with
25 ps edges through 50 ohm a side. The clamp tables are the pad current with every tap current
off, so they hold the 50 ohm load, the ESD diodes and the idle quads, and the pulldown table is
the rest. C_comp is the pad node's differential half-circuit, Im(2/Zdd)/(2 pi f) at 5 GHz at the
reset codes, per pad. Its min and max columns are the smallest and largest of the three corners,
as IBIS orders C_comp, while every other table's min and max are the slow and fast corners. The
file has no package parasitics. CI's ibis_tables row reruns the bench and fails if the committed
file is more than 2 % away from it at its check points.

| Figure (ibis bench, extracted stage, CI run on fb70cff) | tt (typ) | slow | fast |
|---|---|---|---|
| Pulldown current with the pad at VCC (mA) | 12.07 | 10.77 | 13.44 |
| C_comp, pad node at 5 GHz (fF) | 478.5 | 501.9 | 487.1 |
| Rise time 20 to 80 %, 50 ohm to VCC (ps) | 25.1 | 33.4 | 20.0 |
| Fall time 20 to 80 %, 50 ohm to VCC (ps) | 16.0 | 21.5 | 13.2 |

In the chip, ff2's slave latch in the flip-flop chain drives the main predriver more slowly than
the ibis bench's source, so the pad's edges are slower than those in the file, the falling edges
most, and a channel simulation with the file is optimistic.

The transmit FFE comes as an IBIS-AMI model, which the file's `[Algorithmic Model]` names. It is the
shared library `leodub_tx.so`, built by `make ami` into `build/ami`, with its parameter file
`ami/leodub_tx.ami`, and you deliver the `.ibs`, `.so` and `.ami` files in one folder. Its
parameters `pre`, `main`, `post1`, `post2` and `post3` are the tap codes as the tap registers hold
them, signed from -15 to 15 for the side taps and 0 to 15 for main, with the reset codes 0, 15, 0,
0, 0 as defaults. A tap's weight is its span times code/15 (pre 0.4, main 1.0, post1 0.6, post2 0.6
and post3 0.4 of the full-code main tap). Each tap also has a delay parameter, `pre_delay` to
`post3_delay`, from 0 to 100 ps, because the transistor taps are not spaced exactly one UI. The lane
bench sets them from its tap step runs at the corner. In the runs below pre and post3 led main by
14.3 to 23.0 ps, post2 by 2.6 to 8.0 ps, and post1 by 3.9 to 8.3 ps except at fast, where it
lagged main by 2.4 ps. AMI_Init applies the weights and delays to the impulse response that your
simulator gives it, and AMI_GetWave filters waveforms with its
history kept across calls. A code out of range, a missing parameter or a tap sum over 26.4 mA makes
AMI_Init fail with a message. In Python you can load it through pyibis-ami
(`pyibisami.ami.model.AMIModel`).

The model treats every tap as the main tap's pulse scaled by the tap's nominal span and delayed by
its own delay. It leaves out each tap's own pulse shape, the spread of the spans over corners and
mismatch, the DAC's nonlinearity, the predriver's timing spread, noise and jitter. The lane bench
drives it with the lane's trained codes and the main tap's far-end response from its transistor
runs, and compares its sub-eye over the lane's compared bits with the lane's, in the CI run on
fb70cff.

| Figure (AMI model against the extracted stage) | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| AMI sub-eye over the lane's compared bits (mV) | 101.8 | 84.5 | 104.3 | 85.9 | |
| AMI against the lane (%) | 9.8 | 4.2 | 4.2 | 6.0 | at most 20 |

## What is not met

The rows below stand in `signoff/pending`, each with its best figure, and CI prints them. The first
six are the rows that `signoff/leodub.toml` missed in the CI run on fb70cff.

| Row | Best figure | Requirement | Reason, in short |
|---|---|---|---|
| Model sub-eye height at slow | 38.27 mV (model, CI run on fb70cff) | at least 40 mV | The trainer's codes at slow (-2, 15, 10, -12, -3) give 46.83 mV of peak distortion, short of the searched codes' 49.49 mV, because the sign-sign loop settles post3 one LSB away from them. The main predriver's spread then costs 3.55 mV (Design notes, Model). |
| Model sub-eye width at slow | 0.28 UI (model, CI run on fb70cff) | at least 0.3 UI | The same cause. The searched codes reach 0.29 UI. |
| Searched-code eye at slow (own target) | 40.84 mV and 0.29 UI (model, CI run on fb70cff) | at least 44 mV and 0.33 UI | No option of the output stage study reached it while holding the return loss and the predriver's settling at fast (Design notes, Output stage sizing study). |
| Pad node capacitance (own budget) | 519.7 to 538.6 fF at 5 GHz (extracted stage, CI run on fb70cff) | at most 380 fF | The quad collectors and the drawn wiring exceed their shares. The return loss that the budget serves is met at every corner (Design notes, Output stage layout). |
| Latch forward Vbc (own row) | 0.304 V at slow, 17 times for 50 ps in all (schematic, real clock path, CI run on fb70cff) | at most 0.3 V at slow and cold | The ff2 master's data devices peak 86 ps after a rising c5 edge. Cold meets the row at 0.296 V. Cascoded tails brought it to 0.259 V, but they wait on tails that track the reference (Design notes, CML data path). |
| Crossed corners (outside CI) | predriver Vbc 0.575 V, divider Vbc 0.319 V, latch Vbc 0.302 to 0.372 V at four crossings (`make -j3 crossed` on 20a28e0) | at most 0.3 V | The predriver's drop is the plain tail's current times rppd, and both rise at those crossings. cml_data at ss MOS with bcs HBTs, where one step per temperature found no operating point, meets its rows on the hand decks' ladder of tries (latch Vbc 0.293 V, 866770d) (Design notes, Crossed corners). |
| Planted fault on the model | the main DAC sign fault turns main_swing instead | one circuit fault moves a model row | Both model rows already fail at slow without the fault. |
| CI time | 38.9 minutes of wall time, 214.5 CPU minutes (CI run on d153782, alone on the machine) | about 35 minutes and 180 CPU minutes (own aim) | The lane bench takes 4349 CPU s over four corners, the flow 1279 s and the model bench 1221 s, and the lane and model benches each simulate the five tap responses. |
| Tails that track the reference | every tail is a plain mirror, and lvl_down's comparator tail reads 0.154 to 0.250 mA against 0.3 mA | tails that hold their current over the corners | Three tracking designs were measured on development trees. The third, six replica-biased lines driven by followers, holds every tail within 2.72 % at the four corners and six crossings in its bias bench, but on the whole slice the predriver and latch Vbc rows missed at cold, the model eye fell at slow and several benches found no operating point, so it is not in the product (Design notes, Tails that track the reference). |

## Plots

The channel's loss is plotted from the channel model.

![Channel loss](plots/channel_loss.png)

The far-end eyes of the tt and slow lane runs come from the lane bench in the CI run on fb70cff,
with the extracted output stage.

![Far-end eye at tt](plots/eye_tt.png)

![Far-end eye at slow](plots/eye_slow.png)

The margin plot is from the model, at the trained codes, by the model bench at tt and slow in the
CI run on fb70cff. The left panel gives the peak-distortion sub-eye against sampling phase, with the
voltage budget subtracted and the timing budget shaded, and the dot marks the height after both
budgets. The right panel is the bathtub of the statistical eye that gives the stretch row: the error
rate at which its smallest sub-eye closes, against sampling phase, with the same distributions,
noise, jitter and budgets. Rates below 1e-20 are drawn at 1e-20. `make margin-plot
MARGIN_RUNS="FOLDER ..."` draws it from the model bench's run folders.

![Model margin](plots/margin.png)

The training trace gives the signed tap codes against back-channel messages in the logic bench
(cocotb on Icarus, around the model), for the trainable 16 dB channel and for a start with post1 at
-10, where h0 (85.5 mV) is well above h1 (18.9 mV). It comes from the logic bench in the CI run on
fb70cff, and `make training-plot` draws it. The shaded band is the averaging window, messages 1024
to 2047. In the trainable case post1, post2 and post3 stay within 1 LSB of their averaged codes
from messages 273, 410 and 532 on. From the low start post2 and post3 do so from messages 873 and
487 on, and post1 from message 612 on, apart from messages 1991 to 2030, where it reaches +11. Both
runs then hold the averaged codes, 0, 15, +9, -13, -1 and 0, 15, +9, -14, -1, until the time-out
after 2304 messages.

![Training trace](plots/training_trace.png)

The drawn output stage is plotted from its layout script.

![Output stage layout](plots/out_stage_layout.png)

The differential return loss at the four corners comes from the return_loss bench in the CI run on
fb70cff, with the extracted output stage.

![Return loss](plots/return_loss.png)

The routed logic is plotted from the flow's final GDS (`make logic-layout-plot`).

![Routed logic](plots/logic_layout.png)

# Transmitter logic

The logic takes a 64-bit word every ck156 period, precodes it for duobinary, and hands it to the
lane register 32 bits at a time. It also holds the tap codes, and its tap trainer sets the side
taps from the far end's messages. Everything runs on ck312. The ck156 input only marks which ck312
cycle loads a new word. Because ck156 changes on the same ck312 rising edge that would sample it,
the logic registers ck156 on the falling ck312 edge and uses only that registered phase. ck156 may
therefore arrive up to half a ck312 period either side of the rise that moves it, less the
flip-flop's setup and hold time. The logic bench checks 20 ps and 800 ps either side.

The data path is a pattern select (your word, PRBS7 or PRBS31), the precoder and the 64-to-32
split. Word bit 0 leaves first. The lane register holds bits 0 to 31 one ck312 cycle after the
load edge that takes the word, and bits 32 to 63 on the next load edge, so the logic adds one word
clock. The precoder forms p[n] = d[n] xnor p[n-1] in serial order and carries p across words. After
reset p[-1] is 1. In NRZ mode the precoder passes the data through.

PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, both started from all ones at reset and
advanced 64 bits on every load, whichever pattern is selected. PRBS7 index i is bit i of the period
that follows reset (index 0 is the first bit that the generator produces after reset). The far end names samples by this
index.

The top module is `tx_logic` (rtl/tx_logic.sv). It contains prbs_gen, precoder, word_split,
tx_regs and tap_trainer, one module a file in rtl/.

## Ports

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
| message | in | 17 | back-channel message (format below) |
| lane | out | 32 | lane register, bit L to CMOS lane L |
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

The reset codes put the main tap alone at full code, with no equalisation. On the specified
channel (20 cm of stripline and 1 m of twinax, 16 dB at 5 GHz) the far-end eye at these codes is
closed and the far end decides bits wrong. The taps must therefore be trained, or written, before
the lane carries data.

The tap currents must stay within 26.4 mA. The full-scale current of a tap is pre 4.4 mA, main 11 mA,
post1 6.6 mA, post2 6.6 mA and post3 4.4 mA at code 15, and a tap at code c draws c/15 of it. The
logic holds the clamp in code units, as the sum of code x weight with weights 4, 10, 6, 6 and 4
against TAP_LIMIT = 360, so it follows the tail DACs' unit current and needs no change when that
current is scaled. A write to a tap register whose code would take that sum past 360 is refused, leaves
the register as it was and sets clamp_refused. A tap write is checked in the cycle after its strobe
and takes effect on the edge after that. Leave at least one idle cycle between two tap writes,
because a tap write in the cycle right after an accepted one, or right after the trainer loads its
codes, is refused and sets clamp_refused. A tap write whose strobe or check falls between the start
strobe and the edge where training falls is refused and sets write_refused instead. The
register block keeps the room left under the clamp for every tap, so the check is one compare
and not a sum of five products, which is what lets it close at 3.2 ns at the slow corner.

## Back-channel messages

The far end sends one message per sample it reports, at most one per 64 ck312 cycles. A message
that arrives sooner after the last one is dropped and sets the overrun flag. Messages are ignored
when training is not running.

| Bits | Field | Outer sample (kind 0) | Middle sample (kind 1) |
|---|---|---|---|
| 16 | kind | 0 | 1 |
| 15 | above | 1 when the sample's magnitude is above the outer target | 1 when the sample has the same sign as the reference sample |
| 14 | eye_open | 1 when the far end decides every bit right | same |
| 13:7 | index | PRBS7 index of the sample's data bit | same |
| 6:0 | reference | ignored | PRBS7 index of the nearest outer sample before this one |

The far end keeps its own outer target and moves it one step towards each outer sample's
magnitude, so the target follows the outer level as the taps and the load resistance move it. A
sample is outer when the data bit at its PRBS7 index is 1 and middle when it is 0. That bit is the
one sent, which the far end knows once it has locked to the PRBS7, and not the far end's own
decision, because the eye is closed at the reset codes. The eye_open bit compares the far end's
decisions with the same sent bits. In NRZ mode every sample is outer and the target is the NRZ
level.

The logic bench's training cases use a far end that samples 20 ps before the peak of the main
tap's single-bit pulse at the far end. A far end that samples well after that peak can end
training with cannot_open.

The trainer recovers the data bits around each index from the PRBS7 sequence itself, so a message
carries no data. It uses only products of symbols, which do not depend on the precoder's polarity
(the precoded PRBS7 inverts every 127 bits). For a duobinary symbol stream x[n]x[n-k] is +1 or -1
by the parity of zero data bits from n-k+1 to n, and in NRZ it is the product of the two data
bits.

## Training

1. Write the mode to control and, if you want another length, the time-out.
2. Write the side taps that training should start from, or leave them at 0.
3. Write control with start set. The trainer sets main to 15 and starts from the registers' side
   taps, or from 0 if those taps with main at 15 would pass the clamp.
4. While training runs, the pattern is PRBS7 whatever the pattern field says, and the tap outputs
   follow the trainer. Mode and tap writes are refused and set write_refused.
5. At the time-out (timeout x 256 x 64 ck312 cycles after the start) training stops and done is
   set. If at least 2048 messages arrived, the trained codes are written to the tap registers on
   the edge where training falls, and cannot_open is set if the eye-open bit of the last message
   is clear. Otherwise starved is set and the registers keep the codes they had before the start.

Writing control with start clear during training aborts it with done, without cannot_open or
starved, and the registers keep the codes they had before the start.

The trainer is a sign-sign LMS loop with main held at 15. Each message gives one vote to the taps
of its kind. After every 16 messages of a kind, each of those taps moves one LSB in the direction
of its majority if at least 11 of its 16 votes agree, and stays otherwise. A bare majority was
tried first and let the converged codes wander by 3 to 4 LSB, which left the peak-distortion eye
closed in one of six runs of a Python model of the loop. A step past code 15 or past the 26.4 mA
clamp is refused.

| Message | Taps | Vote |
|---|---|---|
| outer, duobinary | pre, post2 | tap k moves against above x x[n]x[n-k] (k = -1, 2) |
| outer, duobinary | post3 | moves against above x the sign of x[n]x[n-3] + ... + x[n]x[n-7] |
| middle, duobinary | post1 | the sign of h0 - h1, from above and x[n]x[m] between the sample n and its reference m; post1 moves towards it |
| outer, NRZ | pre, post1, post2, post3 | as the duobinary outer rules, with k = -1, 1, 2 and the same post3 rule |
| middle, NRZ | none | ignored |

Outer samples alone fix h0 + h1 and never h0 - h1, which is why post1 follows only middle
samples. In the logic bench they bring h1 to h0 from a start with post1 at -10. post3 follows the
sum of the five products behind it, so it settles where its cursor cancels the tail just behind it
instead of forcing the third cursor to zero. The sum of five +/-1 terms is never zero.

The sign-sign loop ends with each code wandering by one LSB, so the codes the trainer leaves are
not its last ones. It counts every message it takes, and over messages 1024 to 2047 it adds each
tap's code to a sum. The logic bench's traces settle within 700 to 960 messages from zero side
taps, which sets the settling count of 1024. After message 2047 each tap holds the sum divided by
1024, rounded to the nearest code. Rounding to the nearest code can pass the clamp when two taps
dither against each other there, as they do on the 40 dB channel, so the trainer then rounds every
tap towards zero instead, because a mean of codes that each lie inside the clamp, truncated, lies
inside it as well. Truncation alone is not used, because codes that dither by one LSB average just
under a whole code and would each lose one LSB. Later messages no longer move the codes, and only
their eye-open bit is kept.

The time-out counts ck312 cycles, not messages, because a far end that cannot lock sends nothing.
At the reset time-out of 9 (471.9 us) a far end at the full rate sends 2304 messages, 256 more than
training needs, and one at 45 % of the full rate needs a time-out of at least 18.

## Logic bench

`python3 -m leodub.logic` runs the RTL in Icarus through cocotb (`signoff sim signoff/leodub.toml
logic --corner tt`). The training cases close the trainer's loop around the far end in
`leodub/training.py`, which convolves the symbols that the lane register really sends with the
response at the current codes. Their channels use the channel model's own pulse response with
ideal tap currents, sampled at the phase given in Back-channel messages and kept for 300 cursors.
The 40 dB channel is the product's line made 2.50 times longer.

| Case | What it checks |
|---|---|
| reset_outputs | no output bit is x or z on any ck312 cycle from reset to 64 cycles after release, with every register read back, from power-up and from a running lane in each mode; reset codes |
| prbs_streams | PRBS7 precoded as in the lane measurements, inversion every 127 bits, NRZ PRBS7, PRBS31 |
| latency | word clocks from the load edge to the lane register holding bits 0 to 31 |
| clamp_write | writes past 26.4 mA (360 code units) refused and flagged, writes inside accepted |
| word_phase | ck156 20 ps and 800 ps after and before the ck312 rise gives one lane stream |
| trainer_reference | trainer codes follow the reference trainer message by message, clamp refusals included |
| message_overrun | a message 12 cycles after the last is dropped and flagged |
| overrun_with_status_clear | an overrun in the same cycle as a status write keeps its flag |
| double_start | start strobes on two consecutive cycles start once, keep the message after the second and flag it |
| tap_write_at_end | a tap write strobed on the edge where training falls is refused and flagged |
| codes_at_end | the taps hold the averaged codes on the edge where training falls and after it, and match the reference message by message |
| silent_back_channel | with no message, training lasts exactly one time-out unit and ends starved, without cannot_open, codes unchanged |
| abort | start written as 0 ends training with done, without cannot_open, and restores the codes before the start |
| mode_write_in_training | mode, start and tap writes during training are refused and flagged, and an abort leaves the mode |
| trainable_16db | the 16 dB channel trains to at least 0.7 of the best code's eye, and the codes settle before the window |
| straddled_inversion | messages alternate between the two polarities of the precoded PRBS7 |
| h0_above_h1 | a start with post1 at -10 ends with h1 within 10% of h0 |
| closed_40db | no code opens the 40 dB channel, and training ends with cannot_open |
| nrz | NRZ training drives h1 near 0 with post1 negative, at least 0.7 of the best NRZ eye |
| slow_channel_short | a message every 142 cycles (45 % of the full rate) in the reset time-out ends starved, without cannot_open, codes unchanged |
| slow_channel_long | the same rate with time-out 20 trains to at least 0.7 of the best code's eye, without cannot_open |

Every training case except slow_channel_short passes only when training ends within one message
gap of its time-out and the codes in force during the averaging window stay within 3 LSB of the
averaged codes.

Results of the run on commit 18d850d (`signoff sim signoff/leodub.toml logic`, Icarus 13, cocotb
2.1, 200 CPU s, of which the seven training runs took 151 s). Each training run at the full rate
ends at the reset time-out after 2304 messages (147456 cycles). The peak-distortion eye is over all
300 cursors with ideal tap currents, and the best code is the widest over every side-tap code inside
the clamp (66.7 mV at 16 dB, -22.1 mV at 40 dB and 118.9 mV in NRZ).

| Case | Trained codes (pre, main, post1, post2, post3) | h0, h1 (mV) | Peak-distortion eye (mV) | Flags |
|---|---|---|---|---|
| trainable_16db | 0, 15, +9, -13, -1 | 85.6, 83.9 | 62.1 (0.93 of the best) | done |
| straddled_inversion | 0, 15, +9, -13, -1 | 85.6, 83.9 | 62.1 (0.93) | done |
| h0_above_h1 | 0, 15, +9, -13, 0 | 85.6, 83.9 | 57.3 (0.86) | done |
| closed_40db | -15, 15, +7, -14, -4 | 18.4, 13.6 | -34.2 | done, cannot_open |
| nrz | 0, 15, -15, +1, -2 | 85.5, 1.8 | 117.4 (0.99, NRZ, 2 x (h0 - sum of the others)) | done |
| slow_channel_short | 0, 15, +3, -4, 0 (the start codes) | | | done, starved (1038 messages) |
| slow_channel_long | 0, 15, +9, -13, 0 | 85.6, 83.9 | 57.3 (0.86) | done (2307 messages) |

The bench prints `failures`, `cases`, `unknown_outputs` and `latency_word_clocks`. This run gave
0 failures in 21 cases, 0 unknown output bits and a latency of 1 word clock.

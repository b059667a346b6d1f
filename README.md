# Leodub

Leodub is a 10 Gb/s transmitter slice in IHP SG13G2. It serialises a 64-bit word at 156.25 MHz,
bit 0 first, and drives one differential lane through a 5-tap current-mode FFE that shapes the
far-end pulse to the 1+D duobinary target over 16 dB of channel. A precoder makes each received bit
equal to the magnitude decision, so the far end decides |y| against half the outer level. The fast
path is npn13G2 CML at VCC = 2.5 V. Bias, control and the slow serialiser are sg13_lv CMOS at
VDD = 1.2 V.

```
 lane register (kit flip-flops, ck312)
        |  32 lanes at 312.5 Mb/s
        v
 CMOS rank: 8 branches of two 2:1 latch-mux ranks (ck312, ck625)
        |  8 x 1.25 Gb/s
        v
 lvl_up x8 --> CML 8:1 tree (ck1g25, ck2g5, ck5) --> ff_chain on ck10 (pre, main, post1..3)
                                                          |
                     tap_dac x5 (4-bit, sign) --> tap_pre x5 --> out_stage (rsil 50 ohm, pads)
                                                          |
                            channel (20 cm stripline + 1 m twinax, 16 dB at 5 GHz)
                                                          |
                                           bench receiver (200 fF, 100 ohm)

 ck10 (bench, 50 ohm) --> clk_in --> div_chain (ck5 ... ck156) --> lvl_down (ck625, ck312, ck156)
```

## Results

Every figure below comes from the schematic, with the kit's models at the named corner, and none
from an extracted layout, because no block is drawn yet. The lane figures come from the lane bench
(`signoff run signoff/leodub.toml`, bench `lane`), which carries precoded PRBS7 through the lane
register, one CMOS branch, the level shifters, the 8:1 tree, the flip-flop chain, the five taps,
the pads and the channel, and compares 127 bits after fill. A short run proves no low error rate:
ngspice's devices are silent in transient, so the error counts are counts over the compared bits
and nothing more.

| Figure | tt | slow | fast | cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors over compared bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 |
| Smallest sub-eye height at the far-end pad (mV) | 64.1 | 48.2 | 64.5 | 44.7 | 40 at slow |
| Sub-eye width (UI) | 0.48 | 0.39 | 0.53 | 0.38 | 0.3 at slow |
| Word bit 0, ck312 edge to pad as main cursor (ns) | 4.80 | 4.72 | 4.84 | 4.70 | 8 at slow |
| Lane power, one CMOS branch inside (mW) | 401 | 350 | 465 | 325 | energy goal |
| Model sub-eye over the same bits (mV) | 122 | 123 | 114 | 108 | within 20 % (not met) |

All lane figures are from the schematic, in the CI run of `signoff run signoff/leodub.toml`
(bench `lane`), with the tap codes that the model chose at each corner. The model's worst-case
sub-eye (bench `model`, the same tap pulses, no budgets yet) is 115 mV at slow, and its width
0.74 UI. The lane power at tt is 40 pJ/bit for the lane alone, and the CMOS rank bench that
completes the energy figure is not built.

The block benches hold the design review's headroom findings as the project's own rows. Worst
values over their corners in the same CI run:

| Bench | Figure | Worst | Corner | Own limit |
|---|---|---|---|---|
| tap_headroom | quad Vbc | 0.242 V | slow | 0.3 V |
| tap_headroom | quad Vce | 1.601 V | cold | 2.2 V |
| tap_headroom | predriver Vbc | 0.224 V | slow | 0.3 V |
| cml_data | latch Vbc, transient peak | 0.331 V | slow | 0.3 V (not met) |
| cml_data | latch Vce | 1.301 V | cold | 1.6 V |
| cml_data | latch tail Vds | 0.437 V | cold | 0.25 V |
| cml_clock | divider Vbc | 0.284 V | cold | 0.3 V |
| cml_clock | divider Vce | 1.409 V | cold | 1.6 V |
| cml_clock | divider tail Vds | 0.487 V | cold | 0.25 V |
| cml_clock | ck625 duty cycle | 49.4 to 51.0 % | all | 45 to 55 % |
| cmos_blocks | branch and lvl_up errors | 0 of 24 | all | 0 |

`signoff/pending` lists every row that is not met or not built, with its reason, and CI prints it.
The far-end eye of the tt lane run is in `doc/plots/eye_tt.png`, and the channel's loss in
`doc/plots/channel_loss.png` (from the channel model).

## Set-up and use

You need the machine's tools: ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which the project needs and does not ship. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`.

Two commands do all the set-up:

```
python3 -m pip install -r requirements.txt
make
```

`make` netlists every xschem cell into `build/xschem` and writes the channel's ngspice view into
`build/channel`. To run the lane at the typical corner and print its figures:

```
make lane-tt
```

To run the tests as CI does (unit tests, then `signoff run` on every configuration, then the
pending list):

```
bash .ci/run
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels above the cells (mux2, tree8, ff_chain, div_chain, cmos_branch, tx_core) |
| `benches/` | ngspice block benches |
| `leodub/` | channel model, lane and model benches, measurements |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the channel, model and measurements |
| `doc/` | design review, design notes and plots |

## Tap codes

The tap codes in the lane run come from the model, not from a trained logic block. At each corner
the lane bench simulates each tap's far-end pulse (tap_pre, tap_dac at full code and out_stage into
the channel), fits the 1+D target by least squares with the main tap at code 15, and quantises the
weights to sign and 4-bit codes within the 24 mA tap-sum clamp. The SystemVerilog trainer is not
built yet.

## Packages

The Python model and scripts use numpy, scipy, scikit-rf and matplotlib, and the tests use pytest,
at the versions in `requirements.txt`.

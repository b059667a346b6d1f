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

RESULTS_TABLE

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

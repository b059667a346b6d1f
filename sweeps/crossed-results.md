# Crossed corners

These are the results of `make -j3 crossed` on commit 20a28e0, which runs the clock and data blocks' benches at the
corners of `sweeps/crossed.toml`, from the schematic. The locked corners are not repeated here.
Each crossing keeps the temperature and supplies named below, with every process, resistor,
capacitor and HBT corner not named at typical.

| Crossing | MOS | HBT | res, cap | Temperature | VDD, VCC |
|---|---|---|---|---|---|
| ss_mos_bcs_hbt | ss | bcs | typical | 105 C | 1.14 V, 2.375 V |
| ff_mos_wcs_hbt | ff | wcs | typical | -20 C | 1.26 V, 2.625 V |
| hot_low_supply | tt | typical | typical | 105 C | 1.14 V, 2.375 V |
| cold_high_supply | tt | typical | typical | -20 C | 1.26 V, 2.625 V |
| wcs_passives_fast_devices | ff | bcs | wcs | 27 C | 1.2 V, 2.5 V |
| bcs_passives_slow_devices | ss | wcs | bcs | 27 C | 1.2 V, 2.5 V |

## Results

The circuits are those of the earlier run on 748d18e, and every figure below is the same but one:
cml_clock's 2 ps step cap above 0 C took the divider's Vbc at wcs_passives_fast_devices from 0.317
to 0.319 V.

The clock and data benches carry the clocks on their real loads: lvl_down drives each clock through
its buffer into the product's load, and the capture bench times the tree's first rank on the slave
latch's falling ck1g25 edge, as the lane does. The tails are the plain mirrors of the product.

| Crossing | cml_clock | cml_data | cmos_blocks | capture |
|---|---|---|---|---|
| ss_mos_bcs_hbt | met, release on edge 1, divider Vbc 0.255 V | not run: no operating point | 0 of 24 errors | 195.1 ps, rank 2 151.3 ps |
| ff_mos_wcs_hbt | divider Vbc 0.307 V missed, release on edge 1 | order 0 errors, latch Vbc 0.344 V missed | 0 of 24 errors | 187.2 ps, rank 2 149.8 ps |
| hot_low_supply | met, release on edge 1, divider Vbc 0.266 V | order 0 errors, latch Vbc 0.302 V missed | 0 of 24 errors | 343.3 ps, rank 2 145.6 ps |
| cold_high_supply | met, release on edge 1, divider Vbc 0.296 V | order 0 errors, latch Vbc 0.335 V missed | 0 of 24 errors | 271.9 ps, rank 2 155.3 ps |
| wcs_passives_fast_devices | divider Vbc 0.319 V missed, release on edge 1 | order 0 errors, latch Vbc 0.372 V missed | 0 of 24 errors | 240.0 ps, rank 2 154.8 ps |
| bcs_passives_slow_devices | met, release on edge 1, divider Vbc 0.242 V | met, order 0 errors, latch Vbc 0.267 V | 0 of 24 errors | 306.5 ps, rank 2 148.4 ps |

The tree's capture distance stayed above its 150 ps row at every crossing (187.2 ps at least), the
dividers left reset on the first ck10 edge after the flip-flop's release, the ck625 duty cycle at
the loaded output stayed between 49.7 and 51.0 %, and the CMOS branch and lvl_up made no error. The
rank 2 distance, printed without a row, fell to 145.6 ps at hot_low_supply.

The output stage blocks ran at the nine crossings of `sweeps/crossed_taps.toml` (`make crossed-taps`,
schematic predrivers and DACs with the extracted output stage, no mismatch samples).

| Crossing | Predriver Vbc (V) | Quad Vbc (V) | Quad Vce (V) | sg13_lv largest (V) | Main swing (mVppd) | Side span | Worst step (LSB) |
|---|---|---|---|---|---|---|---|
| mos_ss_hbt_bcs | 0.215 | 0.064 | 1.552 | 1.208 | 572 | 0.399 | 0.957 |
| mos_ff_hbt_wcs | 0.281 | 0.062 | 1.643 | 1.217 | 631 | 0.397 | 0.916 |
| hot_low | 0.227 | 0.044 | 1.505 | 1.152 | 580 | 0.399 | 0.949 |
| cold_high | 0.298 | 0.070 | 1.703 | 1.272 | 629 | 0.396 | 0.904 |
| fast_hot_low | 0.131 | 0.080 | 1.481 | 1.149 | 590 | 0.398 | 0.944 |
| slow_cold_high | 0.351 | 0.046 | 1.695 | 1.275 | 619 | 0.398 | 0.919 |
| rc_wcs_fast | 0.575 | -0.012 | 1.811 | 1.281 | 671 | 0.395 | 0.880 |
| rc_wcs_fast_hot | 0.499 | -0.041 | 1.613 | 1.158 | 618 | 0.398 | 0.953 |
| rc_bcs_slow | -0.075 | 0.083 | 1.401 | 1.146 | 520 | 0.399 | 0.942 |

Four results miss or fall short:

- The predriver's Vbc reaches 0.575 V at rc_wcs_fast (ff MOS, bcs HBT, wcs passives, -20 C, high
  supply), 0.499 V at the same crossing hot and low and 0.351 V at slow_cold_high, against its
  0.3 V row. Its drop is the tail current times the rppd load, and the plain tail rises with fast MOS
  and high supply while the load rises with wcs resistors. Tails that track the reference would
  hold it (design notes, Tails that track the reference).
- The divider's largest forward Vbc reads 0.307 V with wcs HBTs and fast MOS and 0.319 V with wcs
  resistors against fast transistors, from the reset cascodes, whose collectors swing with the
  divider's rppd loads while the tail current follows the MOS corner.
- The latch Vbc of the tree and flip-flop chain reads 0.302 to 0.372 V at four crossings, on the
  real clock path. That row is pending at slow too.
- The `cml_data` deck found no operating point at ss_mos_bcs_hbt ("Transient op failed, timestep
  too small"), where its pulse-clock version had run, and it now runs at bcs_passives_slow_devices,
  where that version had not.
- With the hand decks on a ladder of operating-point tries (866770d), `cml_data` at ss_mos_bcs_hbt
  found its operating point at its second try (200 ps steps) and met its rows: 0 order errors, latch
  Vbc 0.293 V (`signoff sim sweeps/crossed.toml cml_data --corner ss_mos_bcs_hbt`, run alone, not
  by `make crossed`).

The locked divider Vce and tail rows and the latch Vce and tail rows were met at every crossing
that ran: divider Vce at most 1.24 V, divider tail at least 0.69 V, latch Vce at most 1.27 V and
latch tail at least 0.62 V. Every tap row but the predriver's Vbc was met at every tap crossing.

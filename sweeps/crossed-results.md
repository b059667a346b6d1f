# Crossed corners

These are the results of `make -j2 crossed`, which runs the clock and data blocks' benches at the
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

| Crossing | cml_clock | cml_data | cmos_blocks | capture |
|---|---|---|---|---|
| ss_mos_bcs_hbt | met, release on edge 1, divider Vbc 0.255 V | order 0 errors, latch Vbc 0.320 V (row pending) | 0 of 24 errors | 205 ps, rank 2 156 ps |
| ff_mos_wcs_hbt | divider Vbc 0.307 V missed, release on edge 1 | order 0 errors, latch Vbc 0.327 V (row pending) | 0 of 24 errors | 232 ps, rank 2 152 ps |
| hot_low_supply | met, release on edge 1, divider Vbc 0.266 V | order 0 errors, latch Vbc 0.318 V (row pending) | 0 of 24 errors | 333 ps, rank 2 150 ps |
| cold_high_supply | met, release on edge 1, divider Vbc 0.296 V | order 0 errors, latch Vbc 0.328 V (row pending) | 0 of 24 errors | 305 ps, rank 2 157 ps |
| wcs_passives_fast_devices | divider Vbc 0.318 V missed, release on edge 1 | order 0 errors, latch Vbc 0.354 V (row pending) | 0 of 24 errors | 273 ps, rank 2 157 ps |
| bcs_passives_slow_devices | met, release on edge 1, divider Vbc 0.242 V | not run: no operating point | 0 of 24 errors | 298 ps, rank 2 152 ps |

Every block kept working at every crossing where it ran. The capture distance of the tree's
first rank stayed above its 150 ps row, the dividers left reset on the first ck10 edge after the
flip-flop's release, the ck625 duty cycle stayed between 49.5 and 50.7 %, and the CMOS branch and
lvl_up made no error.

Three results miss or fall short:

- The divider's largest forward Vbc rises to 0.307 V with wcs HBTs and fast MOS, and to 0.318 V
  with wcs resistors against fast transistors, against the project's own 0.3 V row. The largest
  terms are the reset cascodes (Q7 and Q15), whose collectors swing with the divider's rppd loads,
  so the swing grows with the resistor corner while the tail current follows the MOS corner.
- The latch Vbc of the tree and flip-flop chain reads 0.318 to 0.354 V at every crossing. That row
  is pending at the locked corners too, for the same 10 ps peaks at clock edges.
- The `cml_data` deck found no operating point with bcs resistors and capacitors against slow
  transistors ("Transient op failed, timestep too small"), so that crossing has no figures.

The locked divider Vce and tail rows and the latch Vce and tail rows were met at every crossing
that ran: divider Vce at most 1.24 V, divider tail at least 0.69 V, latch Vce at most 1.31 V and
latch tail at least 0.66 V.

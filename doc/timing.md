# Timing

Every clock in Leodub comes from the 10 GHz bench clock. clk_in terminates it and drives two
buffered copies of ck10, one to the flip-flop chain and one to the divider chain. Six cml_div2
stages divide ck10 down to ck5, ck2g5, ck1g25, ck625, ck312 and ck156, and lvl_down converts the
last three to CMOS. Each divided clock changes only on a rising edge of the clock before it, so
every phase relation below holds for either state of a divider.

The data moves from the lane register through one CMOS branch per tree input, the lvl_up
shifters, the 8:1 CML tree and the flip-flop chain. Each mux2 of the tree takes both inputs on
the rising edge of its clock and puts input a on its output while the clock is low and input b
while it is high, so every rank launches on both edges of its clock. The table below lists each
clock boundary on that path. All figures are from the schematic with the kit's models at the
named corner.

## Reset

`rst` is a CMOS input, asserted high. lvl_up shifts it to CML and one master-slave flip-flop on
the divider's ck10 retimes it, and the flip-flop's output holds every cml_div2 in reset through an
emitter follower in each divider. In reset every output of the chain is low. The dividers start
on the first ck10 rising edge after the one that releases the flip-flop, and that edge sets every
divider output high.

## Clock delays

Each divided clock lags the ck10 edge that starts the dividers by the delays below, measured by
bench `cml_clock` at tt with the lane's clock loads.

| Clock | Delay from the starting ck10 edge (ps) |
|---|---|
| ck5 | 22 |
| ck2g5 | 55 |
| ck1g25 | 74 |
| ck625 | 94 |
| ck312 | 114 |
| ck156 | 132 |

The tree's first rank takes ck1g25 from the divider's slave output (c1), which also clocks the
ck625 divider. `tx_core` passes that pair to the rank swapped, so the rank captures on the falling
ck1g25 edge. Rank 2 captures on the falling ck2g5 edge, because `tree8` swaps its c2 pair inside.
The divider's buffered master phase (c1q) is left unconnected.

## Timing table

| Boundary | Launch | Capture | Measured | Run |
|---|---|---|---|---|
| lane register to branch | ck312 rising edge (kit flip-flop) | both first-rank latch-muxes on the ck312 falling edge, 1.6 ns later | 0 errors over 24 bits at every corner | `cmos_blocks` |
| branch to tree rank 1 | branch output mux on both ck625 edges, l0 on the falling edge 2.4 ns after the loading ck312 edge | rank 1 on the falling ck1g25 edge | 336.8, 173.2, 167.2 and 199.6 ps from the nearest transition at the tree input (tt, slow, fast, cold), CI run on fb70cff | `lane` |
| tree rank 1 to rank 2 | rank 1 on both edges of its clock | rank 2 on the falling ck2g5 edge | 152.6, 137.6, 163.6 and 145.3 ps from the nearest rank 1 output transition (tt, slow, fast, cold), CI run on fb70cff | `lane` |
| tree rank 2 to rank 3 | rank 2 on both ck2g5 edges | rank 3 on the rising ck5 edge | serial order error-free over 32 bits at tt, slow and cold | `cml_data` |
| tree output to ff1 | rank 3 on both ck5 edges | ff1 on the ck10 rising edge one period later | as above | `cml_data` |
| flip-flop chain | ck10 rising edge | next flip-flop on the next ck10 rising edge | as above | `cml_data` |
| reset release | ck10 rising edge that releases the reset flip-flop | every divider, on the next ck10 rising edge | the next edge at tt, slow, fast and cold | `cml_clock` |

Take the falling ck1g25 edge on which the first rank captures a slot as time zero. The rank puts
bit 0 on its output at the next rising ck1g25 edge, 400 ps later. Rank 2 takes it on the falling
ck2g5 edge at 600 ps less the ck1g25 divider delay and passes it on at the next rising ck2g5 edge.
Rank 3 takes it on the rising ck5 edge at 1000 ps less the ck1g25 and ck2g5 divider delays, so
bit 0 reaches the tree output at the falling ck5 edge 100 ps later, plus the ck5 selector delay.
ff1 takes it on the ck10 rising edge at 1200 ps less the ck1g25, ck2g5 and ck5 divider delays.

The capture distances of the first rank are measured at the tree input, after lvl_up, because
that is where the latch sees the data. The tree_capture row, read from the lane's transient,
requires that figure to be 150 ps or more at every corner.

Two properties of the CMOS branch set the spread that the first rank must absorb. The branch
launches on both ck625 edges, so its selector must switch equally fast in both directions on
either edge, and cmos_mux2 derives its two clock phases through an inverter and a matched
transmission gate for that reason. The CMOS path (lvl_down, cmos_mux2 and lvl_up) is slower at
the slow MOS corner by about 360 ps than at the fast one, while the CML capture clock moves with
the HBT corner, and the capture phase sits near the middle of that spread.

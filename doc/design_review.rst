Design review
=============

The plan was given to reviewers who had no part in it, with the specification and the locked
limits. They worked by reading and hand arithmetic on the kit's model cards, and reported each
fault with a failing case. A second reading of the plan added cases 7 to 9. The table keeps each
case, the fix, and the bench or run that covers it. "Not yet run" means the covering bench or part
does not exist yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Data pairs driven from emitter followers put the tail node near 0 V at the cold corner
       (VCC 2.375 V, Vbe about 0.9 V), and the off data device sees about 1.8 V.
     - blocker
     - Each CML cell has a collector-level and a follower-level output. Upper pairs take the
       collector level, lower pairs the follower level. Latch loads are rppd.
     - Benches ``cml_data`` and ``cml_clock`` print the worst Vbc, Vce and tail Vds of each CML
       cell at cold. ``prbs_corners`` runs the lane at cold.
   * - 2
     - rsil's 3100 ppm/K makes the 50 ohm load 70.9 ohm at slow, and 450 fF per pad gives
       7.6 dB of return loss at 5 GHz.
     - blocker
     - The pad node is budgeted at 380 fF per side, and load figures are worked from 36.8 to
       70.9 ohm.
     - ``return_loss`` at slow. Not yet run.
   * - 3
     - PRBS7's precoded symbols invert every 127 bits, so a trainer that takes the data sign from
       the PRBS index votes a coin toss.
     - blocker
     - The far end reports outer-level samples, and the trainer multiplies the error sign by
       x[n]x[n-k], which does not depend on polarity.
     - Logic bench case that straddles the inversion. Not yet run.
   * - 4
     - At slow a 24 mA tap sum saturates follower-driven tap pairs (Vbc +0.4 V), and at cold the
       off device sees 1.70 V, above npn13G2's limit.
     - major
     - Quads are npn13G2v. ``tap_pre`` sets their base high level at VCC - 0.95 V. The logic
       clamps the tap sum at 24 mA.
     - Bench ``tap_headroom`` prints the quads' Vbc and Vce at slow and cold.
   * - 5
     - A post1 DAC with its MSB open leaves the model's sub-eye above 40 mV, so the planted
       fault would not be caught.
     - major
     - The planted fault is a main DAC whose two sign gates both follow ``sign``.
     - Its fault entry on ``model_eye_height``. Not yet run.
   * - 6
     - A 25 ns lane run ignores the channel's 5.5 to 6 ns flight time, so only about 67 bits
       reach the sampler.
     - major
     - The lane's stop time follows the delay that ``leodub.channel`` computes.
     - ``prbs_bits``.
   * - 7
     - In duobinary mode every outer-level sample has x[n]x[n-1] = +1, so the trainer sees
       h0 + h1 and never h0 - h1. With h0 = 1.4 and h1 = 0.6 it rests with a sub-eye of 1.2
       instead of 2.
     - major
     - The back channel must also report middle-level samples, signed against the preceding
       outer sample, so post1 is driven to h0 - h1 = 0.
     - Trainer, not built yet. The rule is in its pending row.
   * - 8
     - At slow (VCC 2.375 V, 105 C, Vbe about 0.75 V) a predriver fed from the follower level
       sits at Vce 0.25 V and Vbc 0.5 V forward.
     - major
     - ``tap_pre`` takes the collector level and shifts it through its own followers and a
       0.25 V resistive drop before the pair.
     - Bench ``tap_headroom`` prints the predriver's Vbc and Vce at slow and cold.
   * - 9
     - ck156 toggles on the same ck312 rising edge that samples it in the logic, so a word can
       load partly or one cycle late.
     - major
     - The logic must register ck156 on the falling ck312 edge and use only that phase, and the
       flow must constrain the real ck156 delay.
     - Logic, not built yet. The rule is in its pending row.

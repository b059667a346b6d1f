Design review
=============

The plan was given to reviewers who had no part in it, with the specification and the locked limits.
They worked by reading and hand arithmetic on the kit's model cards, and reported each fault with a
failing case. A second reading of the plan added cases 7 to 9. Cases 10 to 21 came after the first
transistor lane had run at tt, slow, fast and cold, from a reading of its netlists, benches, CI logs
and far-end waveforms and of the revised plan. Cases 22 to 25 came from the drawn and extracted
output stage, and cases 26 and 27 from the logic's OpenROAD flow and the AMI model. Cases 28 to 43 came from a reading and partial rerun of the complete slice, and cases 44 to 48 from the reading of the plan revised after it. The table keeps each case, the fix, and the bench or run that covers it. "Not yet run" means that the covering bench, test or part is not in CI yet, and
the case stands in ``signoff/pending``. The results of cases 1 to 18, 20 and 21 come from the CI run
on aac0336, on the schematic. Those of cases 19 and 22 to 25 come from the CI run on bb53619, with
the drawn output stage's extraction and every other block as schematic, those of cases 26 and
27 from the CI runs on bc3d842 and 9b597c3, and those of cases 28 to 32, 34, 44 and 45 from the CI
run on c36b671, on the redrawn output stage at 1.1 times the first tap currents, and those of cases 33, 35, 39 to 41, 46 and 47 from the CI run on f202187, and those of cases 36 to 38, 42, 43 and 48 from the CI run on fb70cff. Case 55 comes from the review of the trained slice, and its fix is not in the product yet.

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
     - The logic bench's case whose messages straddle the precoder's inversion: trained, 38.8 mV of peak distortion with ideal taps.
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
     - The patch is written. Its fault entry waits for a model row at slow that passes without it, because ``model_eye_height`` and ``model_eye_width`` are unmet.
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
     - The trainer's middle-level rule. The logic bench brings h1 from 17.2 mV to 79.4 mV against h0 77.8 mV.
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
     - The logic's falling-edge register of ck156, and the logic bench's case with ck156 20 ps and
       800 ps either side of the ck312 edge. Met.
   * - 10
     - The tap pulse runs stopped 2.5 ns after the flight delay and the model kept 16 cursors,
       but the channel's pulse carries 22 % of its peak in cursors 28 to 250. The model dropped
       25 to 35 mV of ISI at tt and read 108 to 123 mV against the lane's 45 to 64 mV.
     - blocker for ``model_agreement``
     - Every tap response reaches the 0.1 % point, from a short run and the settled step level,
       and the fit and the peak distortion use every cursor.
     - ``model_agreement`` at every corner (0.1 to 6.3 %), and a test that the model's cursors
       sum to the settled step level within 1 %.
   * - 11
     - Each tap pulse ran its tap alone at full code from an ideal source, with every sign at
       zero, so the main quad saw 10.7 mA and a pad near VCC - 0.4 V. The lane runs 21 to 24 mA
       and pulls the pad to about VCC - 0.82 V.
     - major
     - The tap under test is driven by its own flip-flop, and the other taps hold their
       operating codes with static inputs.
     - ``model_agreement``.
   * - 12
     - The tree's first rank captured 84 ps from the CMOS branch's transition at tt, 257 ps at
       slow and 23 ps at fast, because the CMOS launch follows the MOS corner and the CML clock
       the HBT corner.
     - blocker for corners and crossed corners
     - The capture moves 200 ps earlier, onto the phase from the divider's other latch, for
       about 177 ps at fast and 284 to 365 ps elsewhere.
     - The project's own row on the tree's capture distance, at least 150 ps at every corner
       (bench ``capture``: 194 ps at worst, at slow), and the crossed-corner runs (205 ps at
       worst).
   * - 13
     - 214 ohm into about 320 fF of main quad is a 68 ps time constant, so one UI reaches 77 %
       of the swing (0.2 V of 0.3 V measured) and an isolated bit leaves narrower than a run.
     - major
     - The main predriver settles to 90 % within one UI at slow, which needs about 136 ohm or a
       follower.
     - The project's own row on the main predriver's settling within one UI: 92.1 % at slow.
   * - 14
     - Post2 sat at its full code at every corner while pre and post3 used 2 to 4 of 15. With
       ideal taps and every cursor, the widest peak-distortion eye is 0.52 of the main peak
       with every side span at 0.4, 0.75 at 0.5 and 0.79 at 0.6.
     - major
     - Post2's span goes to 0.6 like post1's. The spans are confirmed on the corrected model at
       every corner, each side tap at least 0.3 of main after mismatch, before out_stage is
       drawn.
     - ``side_span`` (0.392 of main at worst), ``tap_monotonic`` and the trainer's codes, where no side tap is pinned at its full code except post1 at slow.
   * - 15
     - The idle half of every quad, and both halves of a tap at code 0, float about 0.16 V under
       the base. An sg13_lv sign switch then sees about 1.39 V at tt and 1.6 V at fast from
       drain to bulk.
     - major
     - Both emitters of every quad are bled at all times.
     - The project's own row on the largest sg13_lv terminal voltage in the output stage, with
       every tap at code 0 and at its codes: 1.271 V at worst, at fast.
   * - 16
     - The dividers' internal reset fell 100 to 200 ps after ``rst``, a spread of a whole ck10
       period, and at slow the release overlapped the first edge.
     - major
     - ``rst`` is retimed in one ck10 flip-flop that feeds every divider.
     - The project's own row on the ck10 edge of reset release in ``cml_clock``, at every
       corner: the first edge after release at tt, slow, fast and cold.
   * - 17
     - The lane took 35 to 45 CPU minutes a corner, about 8 CPU s a bit, and CI took 45 minutes
       before any fault or block bench was added. Two 600 ns pseudo-transients came from the
       bench clock's 10 pF coupling and 5 kohm bias, and ``tran 2p`` capped every step at 2 ps.
     - major
     - The bench clock is DC-coupled, steps are capped only where accuracy needs it, and the
       lane is held at 20 CPU minutes a corner.
     - ``cpu_s`` printed by the lane (855 to 1156 CPU s a corner), and CI's wall time (32 minutes).
   * - 18
     - On a channel short enough to open the eye across the whole unit interval, the model
       bench stopped with "the eye reaches the edge of the scan".
     - major
     - Such an eye is measured with a width of 1 UI, and a closed eye is reported as closed.
     - Tests of an open and a closed eye.
   * - 19
     - With ideal tap currents into the slow loads, the peak-distortion sub-eye over every cursor
       was 30 mV for the least-squares codes and 37 mV for the best codes inside the
       provisional spans, against 40 mV.
     - blocker for ``model_eye_height``
     - Spans and codes are chosen for the whole tail (63 mV with post2 at 0.6 in the same
       reading), and the model searches the codes for the widest peak-distortion eye. A row
       still missed after three recorded attempts stays pending with its best figure.
     - ``model_eye_height`` and ``model_eye_width`` at slow, unmet: 16.6 mV and 0.172 UI at the
       trainer's codes, against 45.6 mV of peak distortion at the searched codes. Pending.
   * - 20
     - With h0 = 1.4, h1 = 0.6 and a fixed outer target of 2, outer votes take post1 down and middle
       votes take it up. After 60 votes the median h1 was 0.80 over 200 seeds. In NRZ mode the
       middle rule drives h1 towards h0, where NRZ needs h1 = 0.
     - major
     - Post1 follows middle samples only, the outer target follows outer samples by its own
       sign-sign loop, and outer samples train pre, post2 and post3. NRZ mode has no middle
       rule.
     - The logic bench's case that starts with h0 well above h1, and its NRZ case (h1 ends at 1.0 mV).
   * - 21
     - The chain holds one symbol before the clocks run, and the cursors from 100 UI on still
       sum to 13 % of the peak, so a 100 UI lead-in left about 10 mV between the lane-like eye
       and a superposition from the lead-in, the whole 20 % allowance at slow. The lane's eye reads 90.6 mV at tt and 78.0 mV at slow over bits 60 to 166,
       against 64.1 and 48.0 mV over bits 40 to 166.
     - major
     - The model adds every symbol before the first one sent as one term from the settled step
       level, and the lane either compares a later window or keeps the start-up in its figures,
       saying which.
     - ``model_agreement`` at every corner. The lane keeps the start-up in its figures over
       bits 40 to 166, and the model adds the held symbol.
   * - 22
     - With rsil loads at 70.9 ohm at slow, the return loss allows about 424 fF a side at 5 GHz.
       The schematic already held 422 fF at the reset codes and 459 fF at the trained codes, and
       the drawn stage added about 110 fF, for 6.70 dB against 8 dB.
     - blocker for ``return_loss``
     - rppd loads (170 ppm/K, 30 um by 5.5 um), 45.0 to 55.4 ohm over the corners, with a quarter
       of rsil's body capacitance at the pad end. The plan's 24 mA clamp and headroom arithmetic
       still hold, because the load now spans less than rsil's 36.8 to 70.9 ohm.
     - ``return_loss`` at every corner on the extracted stage, and ``stage_return_loss`` in
       ``signoff/out_stage.toml``.
   * - 23
     - The pad node is well over the plan's 380 fF a side: about 190 fF of quad collectors where
       110 fF was budgeted, about 100 fF of drawn wiring and load, and on the side that carries
       the tap current the pad moves the quad bases through Cbc and the tail capacitance follows.
     - major
     - Pad trunks between the pairs and equal pad tracks, rppd loads, and a predriver bypass
       capacitor that was tried and not kept (Design notes, Output stage layout). The return
       loss, which the budget serves, is met.
     - ``pad_node_cap`` at every corner, unmet and pending after three recorded attempts.
   * - 24
     - On the extracted stage the main predriver settled to 90.07 % in one UI at slow, because the
       main quad's base nets carry 44 fF of drawn wiring against the schematic's 20 fF estimate.
     - minor
     - Narrow input tracks set apart, each ending at its last base (38 fF).
     - ``tap_pre_settle`` at slow on the extracted stage.
   * - 25
     - The taps bench found no quad device in the extracted netlist, because Magic writes device
       kinds in lower case and the netlist reader compared case.
     - major
     - The reader ignores case, as SPICE does, and a unit test reads an extracted netlist.
     - ``tests/test_taps.py`` and the taps bench on the extracted stage.
   * - 26
     - The register block's clamp check and the trainer's summed five tap currents in one ck312
       cycle, about 7.5 ns at the slow Liberty corner against the 3.2 ns period, and the precoder
       ran its pattern select, PRBS advance and prefix in one cycle. The first flow run missed
       setup by 4.3 ns.
     - blocker
     - The register block keeps the room under the clamp for every tap, so a check is one
       compare, and a tap write is applied on the edge after its check. The precoder's prefix is
       split over two registers. Two tap writes need an idle cycle between them.
     - ``flow_setup_slow`` and the other flow rows, and the logic bench's clamp_write case.
   * - 27
     - pyibis-ami 10.1 ignores AMI_Init's return value, so a refused code set would leave the
       impulse unfiltered and give an AMI eye that agrees with nothing, without an error.
     - major
     - The loader keeps the return value and raises on a refusal, and builds a new model object
       for every initialisation to avoid the library's double free.
     - ``tests/test_ami.py`` (refused codes, missing parameter, clamp) and ``ami_agreement``.
   * - 28
     - At the trained codes the main quad (npn13G2v Nx=4 El=5, about 10.9 mA) showed 0.22 V of
       reverse Vbc at its terminals while the kit model's intrinsic junction sat 0.62 to 0.84 V
       forward over the corners, because about 0.9 V fell across the lightly doped collector.
       Its 53 fF of Cbc loaded the main predriver (5.8 ps of spread and 90.5 % settling at slow)
       and the pad.
     - major
     - The intrinsic Vbc cannot be held at 0.3 V (cases 44 and 45), so it is printed as a figure.
       The quad sizes were chosen by a study at slow (design notes, Output stage sizing study).
       Larger main and post1 quads raised the spread and took the return loss under 8 dB, so
       the quads keep their sizes, and the predrivers drive them harder instead.
     - Figures ``quad_vbci_trained_max`` and ``quad_vbci_clamp_max`` of bench ``tap_headroom``,
       with ``tap_pre_settle``, ``searched_eye_width`` and ``model_eye_width``.
   * - 29
     - ``pad_node_cap`` read Im(Y)/(2 pi f) of one pad at 1 GHz, 771 to 1106 fF, which counts the
       conducting quads' active admittance. The return loss it serves matched a node of about
       520 fF.
     - major
     - The row prints the differential half-circuit, Im(2/Zdd)/(2 pi f) at 5 GHz, the larger
       over the reset and trained codes, against the same 380 fF.
     - ``pad_node_cap`` (unmet, pending after three recorded attempts) and ``return_loss``.
   * - 30
     - The drawn metal carried 2 to 6 times the kit's current-density limit at 105 C: the main
       tail on 1.5 um of Metal4 with 10.9 mA, the pad trunks on 1.5 um of Metal4 with up to
       about 24 mA static, and the main collector through 4 Via1 with 5.5 mA.
     - major
     - Every segment and via array is sized for 70 % of the limit at its tap's full scale, the
       pad trunks and collector stacks on TopMetal1. An own check traces the tap, emitter and
       pad nets on the GDS and solves each net's metal for the currents of the schematic's
       operating point at the clamp.
     - ``current_density_ratio`` in ``signoff/out_stage.toml``, and ``tests/test_current_density.py``.
   * - 31
     - The IBIS model was an Output with a near-null [Pullup], which made a simulator's
       two-waveform solve ill-conditioned, and C_comp was the 1 GHz figure of case 29 with its
       columns in corner order.
     - major
     - An Open_sink without [Pullup], C_comp from the 5 GHz half-circuit at the reset codes, and
       columns ordered by value.
     - ``tests/test_ibis.py`` (parse and switching solve) and ``ibis_tables``.
   * - 32
     - The AMI model spaced its taps exactly one UI, while the transistor taps lead or lag the
       main tap by 6 to 28 ps.
     - minor
     - Each tap has its own delay parameter, measured at the corner from the tap step runs.
     - ``tests/test_ami.py`` and ``ami_agreement``.
   * - 33
     - The trainer set pre, post2 and post3 against their own cursors and left the channel's
       skin-effect tail in place, and its last codes were one seed's wander. At slow its codes
       gave 26 mV of peak distortion where the searched codes gave 46 mV.
     - blocker for ``model_eye_height`` and ``model_eye_width``
     - post3 moves against the error sign times the sign of x[n]x[n-3] + ... + x[n]x[n-7]. The
       codes left on the taps are the mean over 1024 messages after a settling count of 1024,
       rounded to the nearest code, or towards zero where the nearest codes would pass the
       clamp. The Python reference follows the RTL rule for rule.
     - ``model_eye_height`` and ``model_eye_width`` at slow (pending), the logic bench's training
       cases judged against the searched codes, and ``tests/test_training.py`` (RTL against the
       reference on a fixed message stream).
   * - 34
     - The timing budget centred the spread window on the eye's best single phase and shifted
       every tap, which put it on the eye's steep side at slow and cost 5.14 mV where 3.5 mV is
       due.
     - major
     - Only the main tap's cursors move over the window, and the sampling phase is the one whose
       worst height over the window is largest. The width is the range where that worst height
       stays open.
     - ``tests/test_model.py``, ``model_eye_width`` and ``searched_eye_width``.
   * - 35
     - The 1e-12 figure was the peak-distortion eye less a 7-sigma Gaussian term, a bound, and it
       counted the circuit noise twice.
     - minor (stretch)
     - A statistical eye of the unfolded cursors to 0.1 % of the peak, with Gaussian noise (1 mV
       and the circuit's own, counted once) and 1 ps of jitter through the pulse's slope, read at
       1e-12. The bathtub plot comes from the same distributions.
     - ``ber_eye`` and ``tests/test_model.py``.
   * - 36
     - ck312 and ck625 drove 4 flip-flops and 2 latch-muxes and 1 latch-mux in every deck, ck156
       was open, and the cmos_rank bench ran on pulse sources. With the rank's load the tree's
       capture distance fell from 174 to 26 ps at slow.
     - blocker for ``tree_capture``
     - lvl_down ends in a four-stage CMOS clock buffer sized for ck312's 637 fF, with an rppd
       delay that moves little with the corner. Every deck completes each clock's load with the
       pins and wire it does not simulate, and cmos_rank takes its clocks from lvl_down. The first
       rank captures on the slave latch's falling ck1g25 edge and rank 2 on the falling ck2g5.
     - ``tree_capture``, now read from the lane's own transient at every corner, and
       ``cml_clock_duty`` at the loaded output.
   * - 37
     - At ff MOS, bcs HBT, wcs passives, -20 C and high supply the predriver's tail carried
       3.66 mA against 3.00 mA at slow, and its Vbc reached 0.431 V.
     - major (crossings)
     - Not in the product yet. A design with every tail a cascoded unit finger of the reference
       and a follower driving vbn held every tail but lvl_down's amplifier tail within 3 % and
       the predriver's Vbc at 0.282 V at that crossing, but put iref above VDD (case 55). A
       replica-biased design then held the latch, predriver and DAC classes within 3.5 % but not
       the clock and CMOS classes, and its lines settled too slowly for the benches (design notes,
       Tails that track the reference).
     - ``tap_pre_vbc`` at the crossings (``make crossed``). Pending as ``tail_tracking``.
   * - 38
     - cml_data drove the tree from pulse sources with 25 to 30 ps edges through strong
       followers, so its clock-edge Vbc was the bench's.
     - minor
     - cml_data drives the tree and chain from clk_in and the divider chain as tx_core wires
       them, with the lane's bench clock, lvl_down on its whole load and tap_pre on each tap. The
       peak at slow fell from 0.331 to 0.304 V, now in the ff2 master. Cutting the tail node's
       capacitance was studied and gave 0.303 V.
     - ``cml_latch_vbc`` (pending at slow by 4 mV).
   * - 39
     - With no message after start, training never ended, done never rose and the tap writes
       were refused until reset.
     - major
     - The time-out counts ck312 cycles (timeout x 256 x 64). Fewer than 2048 messages end in
       starved with the codes from before the start, never in cannot_open. Writing start as 0
       aborts.
     - The logic bench's silent_back_channel, slow_channel_short and abort cases.
   * - 40
     - The lane outputs were timed to the next rising ck312 edge, while the first rank captures on
       the falling edge, and rst was a false path although its release reached the reset pins
       over 0.25 to 5.9 ns.
     - major
     - The lane outputs are timed against the falling edge, the reset releases through a
       two-flip-flop synchroniser on ck312, and recovery and removal are timed from it.
     - ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast``.
   * - 41
     - The reset test sampled two instants, and the training cases passed on any open eye.
     - major
     - Every output bit is checked on every ck312 cycle from reset to 64 cycles after release in
       both modes, and a training case passes only at 0.7 of the searched codes' eye or more.
     - ``logic_reset`` and ``logic_failures``.
   * - 42
     - CI cost 243.6 CPU minutes, so a 2-core machine would pass CI's 120-minute stop.
     - major
     - The capture figure comes from the lane's transient and the capture bench left CI, the
       lane runs no budgets, each operating-point ladder starts with the way that served its
       corner, the lane and tap pseudo-transients run 600 ns, the tap steps end 1 ns after the
       flight, and the flow pads its cells and keeps Metal2 for pin access, so detailed routing
       starts from 1082 violations in place of 2048.
     - CI's printed wall and CPU time: 200.8 CPU minutes and 45.2 minutes in the CI run on fb70cff, so ``ci_time`` stays pending.
   * - 43
     - The unit interval was written in four modules, and the eye scan refused any interval that
       is not a whole number of picoseconds.
     - minor
     - ``leodub/rate.py`` defines the bit rate, and every Python bench and measurement takes the
       unit interval from it. The eye scan takes the fewest equal steps of at most 1 ps across
       exactly one unit interval. The hand decks cml_clock and cml_data still carry 10 GHz.
     - ``tests/test_measure.py`` at 100.5025 ps, and ``tests/test_rate.py``.
   * - 44
     - With the tap bases at VCC - 0.95 V the clamp's worst static pattern already puts the
       terminals near 0.25 V forward at slow, so an intrinsic-Vbc limit of 0.3 V cannot hold
       even at Nx=48.
     - blocker for the revised plan
     - The intrinsic Vbc is a printed figure beside the terminal rows, and the clamp keeps the
       terminal rule (1.2 V of drop, 360 code units).
     - Bench ``tap_headroom`` (``quad_vbci_clamp_max`` beside ``tap_quad_vbc``).
   * - 45
     - Quads sized for 0.3 V intrinsic put about 550 fF of collector junction on each pad, past
       the return loss's budget.
     - blocker for the revised plan
     - The stage's target became the model's eye at slow at the searched codes with every budget
       (at least 44 mV and 0.33 UI), and the sizes were chosen by a study on it.
     - ``searched_eye_height`` and ``searched_eye_width`` at slow, and ``return_loss``.
   * - 46
     - A mean over the whole run included the convergence at the reset time-out, for 18.9 mV
       where the converged codes gave 50.1 mV.
     - major
     - The window opens after a settling count of 1024 messages, and training succeeds only with
       both received.
     - The logic bench's slow_channel_long case and the training cases' 0.7 bar.
   * - 47
     - A back channel at 45 % of the full rate raised cannot_open on a channel that trains.
     - major
     - starved judges an absolute count of messages, and cannot_open follows only the eye-open
       bit once enough messages arrived.
     - The logic bench's slow_channel_short and slow_channel_long cases.
   * - 48
     - The plan's CPU budget did not close on its own figures.
     - major
     - The plan gives the measured rate and the cuts. Benches still share no results, so the lane
       and model benches each run the five tap steps.
     - CI's printed CPU time, and ``ci_time`` in ``signoff/pending`` while it is over 180 minutes.
   * - 55
     - The tails are plain mirrors, so at the crossing of ff MOS, bcs HBT, wcs passives, -20 C
       and high supply the predriver tail carries 4.76 mA and its Vbc reaches 0.575 V. The
       cascoded design that tracked put iref near 1.2 V at slow, above VDD, and left lvl_down's
       amplifier tail 19 to 80 % low.
     - serious
     - Not in the product yet. One replica-biased line per class of tail was built on a
       development tree: iref at 0.48 to 0.59 V, the bias cell's PMOS mirror cascoded, no cascode
       in the latch tails. The latch, predriver and DAC classes stay within 3.5, 1.9 and 3.2 % over
       the corners and crossings, the clock and CMOS classes miss by up to 7.5 and 9.6 %, and the
       lines take 49 ns to over 300 ns to settle from power-up, so cml_clock's dividers stayed in
       reset. A third design, six lines each driven by an hv NMOS follower above a replica of its
       tails' device, holds every tail within 2.72 % at the corners and crossings and settles in
       15 to 26 ns, but on the whole slice the predriver's Vbc reached 0.391 V at cold, because the
       predriver was sized on the plain mirror's lower currents at cold and slow, and the model's
       eye fell at slow, for a cause not yet found (design notes, Tails that track the reference).
     - ``tail_deviation`` from the bias bench, which comes in with the lines. Pending as
       ``tail_tracking``.

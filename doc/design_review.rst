.. ----------------------------------------------------------------------------
.. design_review.rst    faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

Design review
=============

1. Plan review
--------------

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner with real loads. Each fault below was shown by
arithmetic on the plan's own numbers and fixed in the plan. The last column
names the test or run that covers the fix and says whether it exists yet.

The table lists the faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The rotational detector samples once per reference cycle, so a ring
       at two or three times the target reads as no beat and the coarse
       search can settle on a harmonic (6.0 GHz at N = 12).
     - high
     - A Gray-coded count of divided cycles over a window drives the coarse
       search and the lock detector; fd_rot acts only once the count is
       within one of the window.
     - Logic bench: cold starts at every ratio from C = 0 and C = 45 with
       the slow, typical and fast fits (cases cold_start_*), checked for
       N x f_ref and not a harmonic (built). Model row cal_errors: 0 at
       every corner, cold starts from C = 0 and C = 45 (CI run).
   * - DR-2
     - The symmetric injection locks on either crossing of stage 0. At the
       second one the bang-bang sign is inverted and the tracker walks out
       of lock.
     - high
     - bb_sampler has a second sense-amplifier flip-flop on stage 2
       (bb_pol), and the tracker uses bb_early XOR bb_pol as its sign.
     - Built: bb_sampler, rtl/bb_track.sv and its testbench (both bb_pol
       values). The loop bench starts about 128 degrees off and locks at
       the second lock point at tt, ss_hot and ff_cold. The ring bench's
       one-pulse response shows both zeros half a cycle apart at tt and
       ff_cold (at ss_hot its analysis stopped, pending). The decisions at
       each crossing are under LR-6.
   * - DR-3
     - The spur budget left out the sampler offset, the held code's second
       step and the pulse feedthrough, giving -28.2 dBc at ss_hot.
     - high
     - Spur budgeted as (offset + 2 fine steps) / f_ref + feedthrough at the
       slow corner, with a fine step of 2.0 MHz or less, a sampler offset of
       1 ps or less and feedthrough of -46 dBc or less.
     - Fine step at 6.0 GHz measured by the osc bench at every corner. The
       spur bench is not built yet (pending).
   * - DR-4
     - A width trim that moves one pulse edge moves the pulse centre, and
       with it the sampler's null, by the whole offset budget.
     - high
     - Fixed pulse width, with bb_clk taken from the pulse centre through a
       replica path. Sampling the shorted stage itself proved wrong (it
       reads "fast" at zero offset), so the injection is dropped on one
       reference cycle in 16 and only that cycle's decision is used.
     - Built in pulse_gen and rtl/bb_track.sv. The ring bench measures the
       dropped-edge null against the phase of zero correction with nominal
       devices: -4.0 ps at tt and -1.7 ps at ff_cold in the CI run, a miss
       of the 1 ps budget (pending); the five seeds run in the make target
       ring-mismatch.
   * - DR-5
     - The range had no margin at either end, so at ss_hot the held F - 1
       of the spur row did not exist and doubled wire load lost 6.0 GHz.
     - high
     - Every corner reaches 6.3 GHz and 2.85 GHz at the chosen bias band,
       with a 2-bit bias band chosen once at start-up. The spread between
       ss_hot and ff_cold proved to be 1.9 times, so the bands lie 15 to
       23% apart, not within +-15%.
     - osc bench at three corners (built). The wire study and the crossing
       runs are not built yet (pending).
   * - DR-6
     - The code table goes stale while tracking at another ratio, so a
       ratio change after a temperature ramp cannot lock in 100 ns.
     - high
     - Tracking moves every stored entry by the temperature change of the
       active entry, scaled by the ratio of the temperature factors of the
       two codes (LR-3), with factor sets per process class and band.
     - Logic-bench cases relock_after_ramp and entry_35mhz_off (built).
       Model row relock_drift: 100 ns at tt and ff_cold, 48 of 336
       changes after the ramps not held at ss_hot (pending).
   * - DR-7
     - A continuous Adler pull cannot match a once-per-cycle pulse, so the
       model's settling differs from the transistors' by 30 to 40%.
     - high
     - The model's pull is gated by a window raised at each reference edge,
       with slope and peak fitted separately.
     - agree bench: settling 3.96 ns on transistors and 4.63 ns in the
       model at tt, 16.8% apart (CI run). The model's lock range is
       f_ref times the spread of the fitted pull, which the ring model's
       test shows applied exactly at each pulse; a separate lock-range
       sweep of the model is not run.
   * - DR-8
     - The benches summed to more CPU time than CI allows on two cores.
     - high
     - Budgets rewritten to 33 CPU minutes per corner; the first loop on
       transistors measures the cost of one ring cycle.
     - loop bench prints cpu_s_per_ring_cycle (built, 2.1, 1.9 and 3.5 CPU s at tt, ss_hot and ff_cold);
       CPU per bench and corner is in the README.
   * - DR-9
     - With the ring side of the output switch selected and the ring
       stopped, the reference never reaches the tile; a reset at a random
       phase can cut a runt.
     - medium
     - out_buf has a park input that clears the ring side, a ref_selected
       status and an enable synchronised in the output clock.
     - Built in out_buf and the sequencer. Logic-bench cases
       cal_fail_dead_ring and power_down_park, with the real-number model's
       switch hanging on a stopped ring until park (built). Row
       switch_phase (switch bench) is not built yet (pending).
   * - DR-10
     - XSPICE bridges default to 1 ns, which puts a model ratio change at
       the unstable point of the pull.
     - medium
     - Every bridge and gate delay is set explicitly.
     - Bridge delays are explicit in the loop bench and the model deck
       (built). The model's relock runs every change at eight arrival
       phases across a ring cycle, which covers the code arrival's effect
       on the first pulse; the +-100 ps sweep of the arrival is not run on
       its own.
   * - DR-11
     - Binary coarse weights make a major-carry step differ from its
       neighbours by about 11 fine steps, so a second rollover can slip.
     - medium
     - Coarse banks built from identical unit cells, so every C step adds
       the same unit.
     - Built in cap_coarse (bit k switches 2^k identical units; no
       decoder, to keep device count low); osc bench overlap over every
       band and the fault coarse_msb_weight; logic-bench cases rollover,
       ramp_n12 and ramp_n24, which cross several coarse steps (built).
       Model rows drift_n12 and drift_n24: no slip at any corner (CI
       run).

2. Second review
----------------

A second reading of the plan and the specification found five more cases.
The table lists those that hold for the plan, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Frequency goes as 1/C, so the middle code gives the harmonic middle
       of the range. A band placed on 4.24 GHz at the middle code already
       gives fmin = 2.94 GHz, and a die whose nearest band sits 5% high
       loses N = 12.
     - high
     - The start-up rule picks the band whose middle-code frequency lies
       closest to 3.8 GHz, which centres the 2.85 and 6.3 GHz budgets for a
       capacitive range of 2.6.
     - Superseded by LR-2 and LR-9: each ratio now has its own band, chosen
       by bounds over the temperature ramp, and the rows on the range at a
       selection boundary were removed. The own row ramp_headroom that
       replaces them comes from the model bench: 213 fine steps or more at
       every corner (CI run).
   * - R2-2
     - A ring slipping at 35 MHz beats at only 1.4 MHz after the divider,
       so an 80 ns count window reads exact most of the time and no
       ordered rotation appears: locked is asserted while the tile clock
       slips.
     - high
     - Lock also requires bb_pol constant through the window (it toggles
       twice per slipped ring cycle), and relock requires a settled phase
       error.
     - Built in the lock detector. Logic-bench case slip_40mhz (a ring
       held 40 MHz off never reads locked) and the planted fault
       logic_lock_ignores_pol.
   * - R2-3
     - In true lock div_i can sit on the synchroniser's sampling edge, so
       a window reads W - 1, W or W + 1 and exact-count lock drops out.
     - medium
     - Capture the Gray count on both reference edges and use the capture
       farther from div_i's edge for the whole window.
     - Built in the cycle counter and lock detector. Logic-bench case
       div_jitter_lock (div_i placed on the rising and then the falling
       reference edge with jitter; lock holds).
   * - R2-4
     - A 100 ps code-to-injection tolerance allows a ratio change to start
       0.25 ring cycle off, the unstable point of the pull.
     - high
     - Match the bank register to the injection within 20 ps at every
       corner, with the register beside the pulse generator and clocked
       from its edge.
     - Relock at both ends of the tolerance in the model. Not run on its
       own (pending); the model's arrival phases span a whole ring cycle.
   * - R2-5
     - No bench measures the sampler's offset with mismatch, so the spur
       run sees a nearly ideal sampler and can pass while a real tile
       misses -30 dBc.
     - high
     - Measure the sampler's null against the injection null over the five
       seeds at each corner, and shift the spur run's tracked code by the
       worst offset before applying the held code.
     - Ring bench: null with nominal devices in CI, over the five seeds
       in the make target ring-mismatch (8.4 ps at tt and 11.1 ps at
       ss_hot on the earlier bench). The spur run shifted by the worst
       offset is not built (pending).

3. Review of the first loop
---------------------------

The first loop on transistors was read as a design review reads it, with
short runs of the landed ring at other temperatures and in lock. Each case
below was measured on the schematic and changed the plan.

The table lists the cases with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The samplers' hold switches loaded the ring only while bb_clk was
       low, so the ring period split by 0.54 to 0.61% between the halves of
       a reference cycle and the reference sideband came near -21 dBc.
     - high
     - bb_sampler tracks the ring for the whole cycle and holds only for a
       short window after the bb_clk edge, with the StrongARM evaluating in
       that window alone.
     - Own row period_split (osc bench, every corner, 0.05% or less). The
       spur bench is not built yet (pending).
   * - LR-2
     - One bias band cannot hold a target over the temperature ramp, since
       the ring slows by 1.19 to 1.28 from -20 to 110 C.
     - high
     - Each ratio keeps its own band in the code table, chosen at
       calibration by bounds over the ramp (LR-9).
     - osc bench picks the bands for 3.0 and 6.0 GHz by the rule
       (lib/tcl/bandrule.tcl, with tests on the first ring's figures); the
       logic's band search applies it and the logic bench's ramps at
       N = 12 and 24 slip no cycle (built). Model rows drift_n12 and
       drift_n24 (no slip) and own row ramp_headroom (213 fine steps or
       more) at every corner (CI run).
   * - LR-3
     - A shadow update by the active entry's fractional change leaves other
       entries 60 to 120 MHz off after a full ramp.
     - high
     - Each stored entry moves by its own code's temperature factor, in
       sets per process class and band picked at calibration, and a slip in
       the lock window starts the rotation check.
     - Logic-bench cases relock_after_ramp (N = 24 entry held to the
       10 MHz residual) and entry_35mhz_off (built). Model row
       relock_drift and own row table_residual miss at ss_hot, where the
       N = 24 entry is 25 MHz off after the ramp, three attempts recorded
       (pending, doc/notes/table_residual.md).
   * - LR-4
     - Code lines behind INVx1 and 300 fF settled with a 3.6 ns time
       constant, so a ratio change glided for about 27 ns.
     - high
     - Every code and bias line is driven by a kit INVx2 with no
       decoupling, and the bank stays monotonic through it.
     - Own rows code_settle (5 ns or less) and fine_step_spread_low and
       _high (0.5 to 1.5) on the osc bench at every corner (built). Model
       relock over eight arrival phases carries the fitted code lag
       (92 to 97 ps): 92, 92 and 96 ns at tt, ss_hot and ff_cold (met).
   * - LR-5
     - The dropped pulse gives sidebands at k f_ref / 16 that no row looks
       at.
     - medium
     - The spur bench reports the largest of them against -30 dBc.
     - Spur bench, not built yet (pending).
   * - LR-6
     - No bang-bang decision is seen on transistors.
     - medium
     - The ring bench runs dropped-pulse decisions at both lock points.
     - Ring bench: four of the eight signs are wrong at every corner,
       where a ring two codes slow reads fast, because the null sits
       1.2 to 4.0 ps before the lock point (pending,
       doc/notes/ring_null_shift.md, doc/notes/sampler_null_trim.md).
   * - LR-7
     - Bench cost is twice the plan.
     - medium
     - Table 4 rewritten from the measured cost, with the whole CI run
       under 200 CPU minutes.
     - CPU minutes per bench and corner in the README, from the CI run:
       about 222 in all, over 200 (pending, doc/notes/ci_run_time.md).
   * - LR-8
     - Settling time is quantised to reference cycles.
     - low
     - Settling is interpolated on a log scale to 1% of a ring cycle, one
       definition for model and transistors.
     - lib/tcl/settling.tcl with its tests; agree bench at every corner.
   * - LR-9
     - The first per-ratio rule asked for a headroom of 1.30 at the start
       temperature and rejected both ends of the range.
     - high
     - Both ends of every band are counted and bounded over the ramp, and a
       band serves a target inside both bounds by 8 fine steps plus half
       the lock range.
     - lib/tcl/bandrule.tcl tests (6.0 GHz in band 0 at the slow corner,
       3.0 GHz in band 3 at the fast one); osc bench at every corner;
       logic-bench cold starts at the three fits (built).
   * - LR-10
     - A frequency check before injection made relock overrun 100 ns.
     - high
     - Injection and the lock window start at the first edge after the code
       settling, and the rotation check runs only when the window sees a
       slip.
     - Logic-bench case relock_all_pairs (all 42 changes, worst relock
       printed, 100 ns limit) (built). Model rows relock and relock_drift
       and own row table_residual at every corner (CI run); the misses are
       pending.
   * - LR-11
     - The CPU table undercounted the transistor benches.
     - high
     - Benches simulate as transistors only the blocks that bear on their
       figure, and faults sit on short benches.
     - CPU minutes per bench and corner and the whole CI run in the
       README.

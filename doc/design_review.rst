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
       Model row relock_drift: 84, 84 and 80 ns at tt, ss_hot and
       ff_cold (met, CI run of 2026-12-21).
   * - DR-7
     - A continuous Adler pull cannot match a once-per-cycle pulse, so the
       model's settling differs from the transistors' by 30 to 40%.
     - high
     - The model's pull is gated by a window raised at each reference edge,
       with slope and peak fitted separately.
     - loop bench: from preset codes and an error of about -0.17 ring
       cycle, the whole deck settles in 7.10, 7.47 and 6.98 ns and the
       model in 7.70, 7.85 and 7.59 ns at tt, ss_hot and ff_cold, 8.6,
       5.0 and 8.7% apart (signoff sim loop, 2026-12-21), after the pull
       took a flat peak for each side and a fitted fall (the triangle
       missed at tt by 20.8%, doc/notes/loop_pull_shape.md). The model's
       lock range is f_ref times the spread of the fitted pull, which the
       ring model's tests show applied exactly at each pulse; a separate
       lock-range sweep of the model is not run.
   * - DR-8
     - The benches summed to more CPU time than CI allows on two cores.
     - high
     - Budgets rewritten to 33 CPU minutes per corner; the first loop on
       transistors measures the cost of one ring cycle.
     - loop bench prints cpu_s_per_ring_cycle (built, 2.80, 2.61 and 2.94 CPU s at tt, ss_hot and ff_cold in the CI run of 2026-12-21);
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
       relock_drift is met at every corner since the pull took its flat
       peaks (CI run of 2026-12-21); own row table_residual misses at tt
       and ss_hot, where the N = 24 entry is 14.4 and 25.2 MHz off after
       the ramp, three attempts recorded (pending,
       doc/notes/table_residual.md).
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
     - lib/tcl/settling.tcl with its tests; the loop bench of the model
       script (benches/model.tcl loop), which gives the settling of model
       and transistors from one whole-deck run, at every corner.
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

4. Review of the model landing
------------------------------

The design as landed with the logic, the model, the ring bench and the
agreement run was read from its netlists, decks, notes and the CI run's
figures, and the logic was mapped to the kit's cells. Rows MR-1 to MR-5
came from that reading. The plan as revised for them was then read with the
specification by working cases through it, and rows MR-6 to MR-10 came from
that second reading. Each fault was checked against the plan's numbers and
the measured figures, and fixed in the plan. Row MR-11 was found later on
the transistors and fixed in the circuit. Measured figures come from the CI
run of 2026-12-21 unless the row names another run; the others are
arithmetic on the plan's numbers.

The table lists the faults with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR-1
     - The tracker centres the ring on the sampler's null, not on the lock
       point. The null sits 1.2 to 4.0 ps before the lock point with
       nominal devices (ring bench, schematic, three corners), and the
       stated mismatch spreads it over 9 ps, the two lock points moving in
       opposite directions (one seed at N = 12: -8.4 and -1.2 ps). Each
       picosecond holds the ring about 1.3 MHz off its lock point at
       6.0 GHz. Four of eight dropped-pulse decisions have the wrong sign
       at every corner. In the model the calibrated table sits 6 to
       12 MHz fast, the N = 24 entry ends 14.4 (tt) and 25.2 MHz (ss_hot)
       from 6.0 GHz after a ramp, and at ss_hot no change to N = 24 after
       the ramp down holds. With the spur row's held code, the plan's
       estimate gives about -29.5 dBc at tt before any mismatch, over the
       -30 dBc limit.
     - high
     - The sampler carries a trim. Calibration centres each ratio on its
       lock range (F scanned to both edges, middle code taken) and trims
       the sampler's decision onto it at both lock points. The model
       carries the untrimmed null and the trim step, so the centring runs
       there too.
     - The sampler's timing decision has a 7-bit trim of its clock delay
       (circuits/bb_sampler.sp, about 0.4 ps a code, reach about +-25 ps
       about the untrimmed null, doc/notes/sampler_trim.md), and
       calibration centres each ratio on its lock range and trims the
       sampler onto it at both lock points (rtl/sequencer.sv,
       rtl/trim_search.sv). The ring bench searches the trim on the
       sampler and pulse generator alone and prints the null after it
       (own row sampler_null, 1 ps or less) and the decision signs with F
       two codes either side of the centre (own row decision_errors, 0).
       The model bench fits the untrimmed nulls and the trim step at
       N = 24 from a trim scan of its own and reports each stored entry's
       distance from its lock range's centre (own row centring).
       Figures in README section 2. make ring-mismatch searches the trim over
       the five seeds; at tt 8 of 20 seeded lock points lie within 1 ps,
       and ss_hot and ff_cold have no seeded figure (README section 2.2).
       The model takes
       N = 24's nulls for N = 12 (open list, mismatch-runs and
       model-null-n12).
   * - MR-2
     - The whole deck ran twice per corner: the agree bench's transistor
       phase step (441 to 525 CPU s a corner) and the loop bench's closed
       loop were runs of the same deck from a phase error. The CI run took
       about 222 CPU minutes against 200, with the spur, switch, jitter and
       flow benches and two faults still to come, about 60 more by
       architecture Table 4. On two cores, 230 to 280 CPU minutes cannot
       finish within CI's two hours with any margin.
     - high
     - One whole-deck transient per corner in the loop bench of the model
       script gives lock, settling, power and the agreement, and the
       agreement row reads loop.settle_error_pct. Faults sit on short
       benches. Table 4 is rebuilt to about 200 CPU minutes in all.
     - The loop bench of the model script (tclsh benches/model.tcl loop)
       runs one whole-deck transient per corner and gives locked,
       settle_ns, power_mw and settle_error_pct; the separate agree bench
       is gone. The whole CI run's CPU against 200 minutes is in README
       section 2.1 at every landing. While it is over 200, the total is on
       the open list (cpu-total).
   * - MR-3
     - The logic synthesises to 30,049 generic cells and 1,838 flip-flops,
       and a mapping run outside CI gives 18,783 ASAP7 cells, most of them
       parallel multipliers of the band rule, the searches and the shadow
       update. The stock flow on a block that size takes tens of CPU
       minutes, twice with its planted fault, and the logic's power at
       250 MHz is missing from the power figure.
     - high
     - The arithmetic is serialised over several reference cycles, since
       temperature needs an update only every 64 cycles or more. The logic
       stays under 6,000 ASAP7 cells, and the flow reports its power beside
       the analog power.
     - Not built yet: the serialised arithmetic and the 6,000-cell limit
       do not exist, and make rtl prints the generic cell count today. The
       planned cover, the ASAP7 cell count printed by the build and the
       1 ms ramps of the logic testbench and the model with the serialised
       update, is not built.
   * - MR-4
     - The loop bench presets the band whose middle code runs nearest
       3.8 GHz (band 2 at tt, 0 at ss_hot, 3 at ff_cold), while calibration
       picks band 0 at tt for 6.0 GHz. Lock at the corners is then shown at
       a capacitance and pull the tile never has at 6.0 GHz.
     - medium
     - The merged loop bench fits the band ends it needs and applies the
       calibration rule before the whole-deck run.
     - The loop bench applies the band rule of architecture section 2
       (lib/tcl/bandrule.tcl) to band ends it measures at the corner's
       temperature and prints the band it used (loop.band). The model
       bench prints the band its calibration picks for N = 24
       (model.cal_band_n24). The README's results table shows both at
       every corner: band 0 for both at tt and ss_hot and band 2 for both
       at ff_cold, since the benches take the logic's rule in counts
       (doc/notes/band_rule_margin.md).
   * - MR-5
     - The circuit fault that must move a model row is not in CI. The
       halved injection switch fails relock at tt in a model run outside
       CI, but as a [[fault]] entry it reruns the model bench at three
       corners for about 36 CPU minutes, so it was left out.
     - medium
     - A short pull bench fits the one-pulse response at N = 24 as the
       model does and prints the model's two-sided lock range (own row,
       40 MHz or more, architecture Table 1). The fault sits there for
       about 6 CPU minutes.
     - Not built yet: the short pull bench and its [[fault]] entry do not
       exist. tests/faults/inj_switch_half.patch is written and was run
       once on the model bench outside CI, where it failed relock and
       relock_drift at tt (open list, fault-circuit-model).
   * - MR-6
     - Relock is judged at 8 arrival phases, which reach only 4 distinct
       points 45 degrees apart. In a model run at tt outside CI at 24
       phases, 291 of 1,008 changes see one bb_pol change during pull-in
       (mean 72 ns against 64), and relock after a ramp reaches 108 ns in
       1 of 2,016 changes: an arrival a few degrees from the pull's
       unstable point crawls until locked rises, drops and the window runs
       again. A noiseless model can find longer crawls on a finer grid.
     - high
     - Relock and relock after a ramp are judged at 24 arrival phases at
       every corner. The design bounds the crawl near the unstable point,
       for example by a stronger pull for the first pulses after a change
       or a code load timed to put the arrival at a lock point. The model
       carries the ring's per-cycle jitter as a seeded random term sized
       from the jitter estimate. bb_pol is not judged until the third
       pulse after injection resumes, and one change with an exact count is
       not a slip.
     - The model bench judges relock and relock after a ramp at 24
       arrival phases (1,008 and 2,016 changes a corner), with a seeded
       per-cycle jitter of a stated 100 fs a ring cycle (datasheet section
       9.2) until the jitter bench gives one. The lock detector judges
       bb_pol from the third pulse after injection resumes, and one change
       with an exact count is not a slip (rtl/lock_detect.sv). The logic
       testbench's case relock_unstable_arrival puts arrivals between
       stage 2's crossing and the unstable point. In the model runs the
       stand near the unstable point lasted a few edges and no change took
       over 100 ns (doc/notes/model_relock_crawl.md). The crawl is bounded
       by the jitter and the detector's rule, not by a stronger pull or a
       timed code load, which were not built.
   * - MR-7
     - The seed reading -8.4 and -1.2 ps splits into a common -4.8 ps and
       a comparator part of +-3.6 ps. With one timing trim and a chopped
       comparator, alternate decisions cancel inside a 7.2 ps zone, and
       during a ramp the tracker rides the zone's edge 3.6 ps off. At
       N = 24 that is 4.7 MHz, and the plan's spur estimate
       (4.7 + 1.3 + 2.0) / 250 + 0.005 gives -28.6 dBc against -30 dBc.
     - high
     - Two stored trims per ratio, one for each lock point, chosen by
       bb_pol; no chopping.
     - Two trims per ratio, one for each lock point, are stored in the
       code table and chosen by bb_pol (rtl/code_table.sv, registers
       TABLE_TRIM and TRIM, datasheet section 8). The comparator is not
       chopped. The ring bench searches and prints the trim at both lock
       points of both ratios.
   * - MR-8
     - Table 4 budgeted osc, ring, loop and model at 11, 8, 16 and 10 CPU
       minutes a corner against 14 to 15, 15 to 22, 13 to 19 and 11 to 13
       in the CI run, with no work removed, and a trim search of dropped
       pulses on the ring deck would cost about 8 more a corner. CI would
       need 249 to 297 CPU minutes, 125 to 149 minutes of wall time on two
       cores. A fresh-clone run outside CI on a less loaded machine took
       10.0 to 10.9, 10.4 to 15.9, 11.0 to 15.7 and 8.2 to 9.0, so the
       fault stands for ring and for the trim search.
     - high
     - Table 4 states the fresh-clone costs less the work the revision
       removes, about 203 CPU minutes in all, and defines CPU time as the
       user and system time of the whole run. The trim scan runs on the
       sampler and pulse generator alone, driven by the ring's own
       waveform through a real source impedance; only the sign checks run
       on the ring deck.
     - CPU minutes per bench and corner and the whole run's CPU are in
       README section 2.1. The trim scan runs on the sampler and pulse
       generator alone, replaying the ring nodes through a resistor of the
       ring stage's output resistance, with each source raised by that
       resistance times the load current read on a load deck of the
       replay (benches/lib/trimscan.tcl), and only the decision signs run
       on the ring deck. Without the load current the replay read the
       null up to about 1.6 ps later than the ring deck at N = 12 and left
       one wrong decision at ss_hot (doc/notes/sampler_trim.md); with it
       none is wrong at any corner. The ring bench is still over its budget (open
       list, cpu-ring).
   * - MR-9
     - The trim search follows the edge scans, and each microsecond of a
       1 ms ramp between them leaves 1.3 MHz (1 ps) at 6.0 GHz in a trim
       that the tracker obeys until the next calibration. At 5
       microseconds the ring is held 6.5 MHz off, and the plan's spur
       estimate (6.5 + 2 x 1.43) / 250 + 0.005 gives -27.4 dBc; after 13
       microseconds the worst seed's 17 MHz half range is used up.
     - medium
     - The first edge is scanned again at the end of centring, and
       centring starts again if it moved by more than one code.
     - The first edge is scanned again at the end of centring, and
       centring starts again if it moved by more than one code
       (rtl/sequencer.sv). The logic testbench's case
       ramp_during_calibration runs the 1 ms ramp through calibration. It
       passes with every ratio relocking after it, and its table lies up to
       about 16.5 MHz from target against the 10 MHz budget, a miss written
       down in doc/notes/centring_under_ramp.md. The model's cold start
       under the ramp is not built.
   * - MR-10
     - With the fitted pull (slope 0.88, peak 0.13 cycle), a code 0.1 step
       past an edge first slips after 22 to 25 reference cycles and a code
       a full step past after 7 to 8. An 8-cycle window sees each edge 0.7
       to 2.6 codes late, so the middle rounded to a whole code lies up to
       2.0 MHz (1.5 ps) from the centre. The ring bench measures the null
       at the known centre, so it would pass while the tile misses.
     - medium
     - Each edge is approached again from three codes inside with 32-cycle
       dwells. When the middle falls between two codes, the trim is
       searched at both and their mean stored. The model reports each
       stored entry's distance from its lock range's centre.
     - Each edge is approached again from three codes inside with
       32-cycle dwells. When the middle falls between two codes, the
       faster code is stored with the mean of the trims searched at both,
       because bb_pol flags the slow edge later than the fast one
       (doc/notes/centring_pol_clock.md). The model bench reports each
       stored entry's distance from its lock range's centre as the own row
       centring (1.3 MHz or less). Figures in README section 2.
   * - MR-11
     - Trim code 127 moved the bb_pol instant across stage 2's crossing:
       every trim search read a lost lock point.
     - high
     - Stage 2 sampler on its own fixed clock; centring stores a middle's
       faster code.
     - Rows pol_hold and centring, every corner (2026-12-22).

5. Review of the sampler trim and centring landing
--------------------------------------------------

The landing of the sampler trim and the centring was read from its
netlists, its logic and a fresh-clone CI run, and checked by runs outside
the project. Rows CR-1 to CR-8 came from that reading, and rows CR-9 to
CR-13 from a reading of the plan as revised for them. The fixes are the
plan's; none of them is built yet unless its row says so, and each open one
stands on the open list (signoff/pending, keys review-CR-1 to
review-CR-13).

The table lists the faults with their fixes and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The tracker holds the middle of the lock range, 8.33 MHz above
       N f_ref at N = 24 at ss_hot (ring bench), which misses the spur row.
     - high
     - Calibrate onto the point of least correction, N f_ref.
     - Not built: spur bench; model row on each entry's distance from
       N f_ref. The ref_spur row states the miss.
   * - CR-2
     - The loop bench closes its loop about 4 MHz from where its free runs
       say, because the free-run deck loads the ring otherwise.
     - medium
     - Every frequency at a code from a settled ring on the deck that uses
       it, with its code lines and loads.
     - Not built: the loop bench's correction per cycle.
   * - CR-3
     - The trimmed null moves 4 to 6.4 ps over -20 to 110 °C.
     - high
     - Correct the trim with temperature; the model carries the null per
       temperature.
     - Not built: nulls at three temperatures; held null after a ramp.
   * - CR-4
     - The trim search over the mismatch seeds is unfinished.
     - medium
     - Run the seeded search as the tile runs it, at three corners.
     - Open list, sampler-null and mismatch-runs.
   * - CR-5
     - CI costs more than two cores finish in two hours.
     - high
     - Budgets from each bench's cost, one step a deck at every corner.
     - README section 2.1 and the cpu rows of the open list: not met.
   * - CR-6
     - The logic grew to 35,912 generic cells and 2,298 flops.
     - medium
     - Serialised arithmetic; the edge scans go with CR-1's search.
     - Not built: the flow bench.
   * - CR-7
     - A RATIO write of 0x0018 and a search_top write during calibration
       are taken without an error.
     - medium
     - Refuse them with pslverr, or hold them until calibration ends.
     - Not built: two logic-testbench cases.
   * - CR-8
     - The model takes N = 24's nulls for N = 12.
     - low
     - The model carries the null per ratio.
     - Open list, model-null-n12 and model-pol-n12.
   * - CR-9
     - The zero-correction search stores a code, up to half a step from
       N f_ref.
     - medium
     - Probe the two codes either side and interpolate their trims.
     - Not built, as CR-1.
   * - CR-10
     - One temperature slope cannot hold the null within 1 ps.
     - medium
     - A tracking clock path and a correction with curvature.
     - Not built: held null after ramps from three starts.
   * - CR-11
     - Holding N f_ref moves the asymmetry onto one side of the lock range.
     - medium
     - An own row on the lock margin at the worst seed.
     - Not built: the ring bench's lock-margin row.
   * - CR-12
     - A ramp during calibration leaves earlier entries stale once the
       edge scans go.
     - medium
     - Every probe's move passed through the shadow update.
     - Not built; the logic testbench's ramp case covers today's scans.
   * - CR-13
     - Table 4 was below the cost of the decks it names.
     - high
     - Rebuild Table 4 from ring cycles times each deck's cost.
     - README section 2.1: 467 CPU minutes against 200, not met.

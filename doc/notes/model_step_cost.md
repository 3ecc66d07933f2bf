# Cost of the phase-domain deck per reference cycle

The model bench simulates 1.17 million reference cycles per corner (four 1 ms ramps, six calibrations and 1,008 ratio changes), so its cost is set by the time points per cycle, the Newton iterations per point and the cost of an iteration. The deck now places no breakpoint on the reference edges. The ring model computes the edges from time, bounds its step to 0.45 of the reference period and of the divided period, and in the low half of each cycle holds the phase extrapolated to the coming rising edge, so the first point after the edge takes the pull at the edge's own phase. The logic's clock and its controls (reset, request, ratio index, search direction) are XSPICE d_source instances that read their edges from files written with the deck, so they reach the logic at exact times without an analog time point, and every remaining bridge carries one signal.

## 1. Decks tried

Table 1 lists the decks tried, each at tt with the typed first-ring figures. The last four rows are the run start_bottom of the model bench (28,072 cycles, calibration at 25 °C and 168 ratio changes), run with `tclsh benches/model.tcl run` on a machine loaded with other runs, so the CPU column carries about 10% of load noise. The last two rows ran side by side.

| Deck | Points per cycle | Iterations per point | CPU per cycle |
|------|------------------|----------------------|---------------|
| reference pulse with 1 ps edges, one-shot of XSPICE gates and DAC windows, ring only | 52 | | 1.3 ms |
| same, reference pulse with 100 ps edges, no one-shot | 23 | | 0.35 ms |
| triangle reference with one corner per edge, pull on the edge's time point, ring only | 9.2 | | 0.24 ms |
| same with the logic in Icarus through d_cosim | 10.7 | | 1.2 ms |
| same with the logic in Verilator through d_cosim | 9.4 | 4.5 | 0.52 ms |
| same with one bridge a signal (start_bottom) | 9.8 | 4.3 | 0.62 ms |
| edges from time, step at 1/4 period, clock from a d_source | 5.2 | 4.9 | 0.43 ms |
| same with the controls from a d_source | 5.0 | 5.0 | 0.39 ms |
| same with the step at 0.45 period | 3.3 | 6.3 | 0.31 ms |

Run side by side on the same load, the deck before these changes (triangle reference, wide bridges) took 24.3 s of CPU for start_bottom and the deck in use 13.9 s, 0.87 against 0.50 ms a cycle, with 276,100 against 141,615 points.

XSPICE clears every output-input pair of an analog code model on each iteration, so the one 26-bit DAC bridge and the six-bit control bridge cost the square of their width. One bridge a signal gave the same grid to the last digit and 14% less CPU on a 5,000-cycle calibration (3.28 against 3.82 s).

After a breakpoint ngspice restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint, and grows it by at most a factor of two a point, so each reference edge cost about four points. An event of an XSPICE digital source needs no analog point, so the clock file keeps the logic's edges exactly 20 ps after the reference edges while the ring model sees the edges only through time. The codes then reach the ring 26 ps after the edge as before. Taking the clock from the ring model's own output instead moved it, and the codes, by up to one step, which lost relock at 97 changes (note on the model's edge clock).

div_i still turns on the ring model's time points, so a divided edge reaches the logic up to one step late. A step below half the reference period can move it across only one of the two reference edges on which the logic captures its count, and the lock detector runs on each capture separately, so one capture stays exact. A step below half the divided period loses no divided edge and leaves a time point in every half cycle, which the holds need. The step is bounded to 0.45 of both. Against a quarter it gave the same start-run figures for 19% less CPU, and 16% less on the ramp run ramp_up_n12 (113 against 135 s side by side).

The remaining cost is in the iterations. The ring model alone takes 2.4 iterations a point, and with its bridges and no logic (old deck, fixed codes) 6.4, because a level that turns on a point needs one more iteration to be seen and XSPICE then runs the event solution. At 3.3 points a cycle most points carry a turn of div_i. Two loops in one deck, to share the fixed cost of a point, fail in d_cosim (note on two logic instances). Splitting the phase modulo whole divided cycles was not needed, because the integrators are linear and carry about 6 million cycles in a double with 1e-9 cycle of rounding.

## 2. Whole bench

Table 2 lists the model bench at tt (signoff sim model, typed first-ring figures) before and after. The runs of this note ran on the same machine as the earlier ones, with a load average of 5 to 6 on 8 cores.

| Deck | CPU per corner | CPU per cycle | Wall |
|------|----------------|---------------|------|
| triangle reference, wide bridges (three earlier runs) | 707 to 793 s | 0.60 to 0.68 ms | 400 s |
| edges from time, clock from the ring model's output | 604 s | 0.52 ms | 362 s |
| edges from time, clock from a d_source | 503 s | 0.43 ms | 264 s |
| same with the controls from a d_source | 476 s | 0.41 ms | 240 s |
| same with the step at 0.45 period (two runs) | 400 and 437 s | 0.34 and 0.37 ms | 202 and 225 s |

The bench in use (the last row) takes 0.5 to 0.6 of the CPU it took, and stays 1.7 to 1.8 times the 240 s of architecture Table 4.

## 3. Figures before and after

Table 3 compares the figures of the same bench at tt. The middle column is the deck with the step at a quarter period, which differs from the last only in its step bound.

| Figure | Before | Step at 1/4 | After (step at 0.45) |
|--------|--------|-------------|----------------------|
| cal_errors | 0 | 0 | 0 |
| relock_ns, 336 changes at 25 °C | 92 | not printed, one change not held (N = 16 to 14 at phase 5/8), the others 88 or less | 88 |
| relock_failures | 0 | 1 | 0 |
| relock_drift, 336 changes after each N = 12 ramp | 2 not held (N = 24 to 14 at 3/8 and 7/8) | 2 not held (N = 20 to 24 at 3/8 and 7/8) | 50 not held (all 48 to N = 24, and N = 16 to 20 at 1/8 and 5/8) |
| slips_n12, slips_n24 | 0, 0 | 0, 0 | 0, 0 |
| headroom_steps | 824 | 824.33 | 824.33 |
| table_residual_mhz | 14.2 | 14.17 | 19.93 |

The single changes not held at 25 °C and after the ramp are the crawl of the note on the relock crawl: the ring arrives within 0.015 cycle of the pull's unstable point and drifts past the polarity sampler after locked has risen. Which changes meet that point depends on the table to a fine step. The 50 changes and the residual of 19.93 MHz come from calibration: at -20 °C the N = 24 entry is either C 19, F 152 or C 20, F 41, two codes of the same frequency, and the temperature compensation over the ramp leaves the entry 14.2 or 19.9 MHz off, the second at the edge of the 20 MHz lock range. Which of the two codes the search ends on depends on the exact timing of its count windows.

The spread is the model's own. Both decks were run again with the whole schedule one reference cycle later (ref_delay 6 ns instead of 2 ns), which changes nothing but the phase of the start against the reference. Table 4 lists the runs (scratch runs at tt with `tclsh benches/model.tcl run`; the new deck with the step at a quarter period and the controls still from voltage sources).

| Deck | start_bottom relock | start_top relock | ramp_up_n12 N = 24 code | residual | changes not held after the ramp |
|------|---------------------|------------------|-------------------------|----------|---------------------------------|
| old, ref_delay 2 ns | 84 ns | 92 ns | C 19, F 152 | 14.2 MHz | 2 |
| old, ref_delay 6 ns | 88 ns | 84 ns | C 20, F 41 | 19.93 MHz | 48 |
| new at 1/4, ref_delay 2 ns | 80 ns | 88 ns, 1 not held | C 19, F 152 | 14.17 MHz | 2 |
| new at 1/4, ref_delay 6 ns | 80 ns | 84 ns | C 20, F 41 | 18.5 MHz | 48 |
| new at 0.45, ref_delay 2 ns | 80 ns | 88 ns | C 20, F 41 | 19.93 MHz | 50 |

A shift of one reference cycle moves relock_ns by up to 8 ns and flips the old deck between the two calibrated codes, with the same residual and nearly the same count of changes not held as the new deck at 0.45. Every figure of the new deck lies within the spread that the old deck shows under that shift. The residual and the drift relock must be judged over both codes, which is a finding on the logic's temperature compensation, not on the deck.

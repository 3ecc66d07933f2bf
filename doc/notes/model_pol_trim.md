# bb_pol fixed in the models while the trim moved it

The phase-domain model and the logic testbench's ring model took bb_pol as stage 2's sign at fixed ring phases, high from 1/3 to 5/6 of a cycle, whatever the trim. bb_sampler clocked both samplers through the one trimmed delay, so the trim moved the bb_pol sampler's instant as far as bb_early's, and the trim search, which drives codes 64, 0 and 127 with the ring held at a lock point, could carry that instant past stage 2's crossing. The logic counts a change of bb_pol in a trim search as a lost lock point. Neither model could show this, so cal_errors and relock passed on a circuit whose calibration could fail.

## Cause

The models held bb_pol's flips where stage 2 crosses and left out the trimmed clock of the stage 2 sampler.

## Fix

The model reads bb_pol high from an up flip to a down flip, each a ring phase at the nominal code that moves later by its own time a code (datasheet section 9.1). The model and loop benches fit both flips from the trim scan's readings at codes 0, 64 and 127, check code 64 against the line through the ends, and check the flips against the bb_pol of the sweep's pulses. The logic testbench's sampler takes the fitted flips per fit from benches/logic/ring_fit.sv. The circuit was mended separately, with a clock of its own for the stage 2 sampler (note "Polarity sampler moved by the trim").

Three faults of the benches showed on the way. relock_unstable_arrival waited without a limit for an arrival that happens only on a pulsed edge, so after a failed calibration it hung until the bench's time-out. The wait is now bounded by the lock limit. At tt the flip search of the repaired sampler never closed its brackets, because a deck that stopped on "timestep too small" sent every later deck to half the step, and those met the ring 0.74 ps earlier than the phase they were given. Each round is now aimed by the mean miss of the round before. The same case wanted one change of bb_pol for arrivals placed between 1/3 (5/6) and the unstable point, and with the fitted flips those arrivals read their own lock point's bb_pol. It now wants the count that the fit's flips give, with four more arrivals between each flip and its unstable point.

## Evidence on the circuit as built

The model bench at ss_hot (`signoff sim signoff/tileclock.toml model --corner ss_hot`, a working revision whose commit was not kept, fits from the schematic, model) read bb_pol turning 1 18.27 ps before lock point a and 0 18.10 ps before b at code 64, both moving 0.398 ps later a code, so code 127 carries the up flip 6.8 ps past lock point a. All six calibrations ended in cal_fail (cal_errors 16, relock_ns 192 with all 1,008 changes unlocked), and with no clean table the ramps were not judged, so relock_drift_ns, the slips and centre_error_mhz were not printed. The bench took 335 CPU s, 207 s of it in the block fits.

With these flips typed into the slow-hot fit of the logic testbench for a trial (`signoff sim signoff/tileclock.toml logic`, a working revision whose commit was not kept, real-number model), 2 of its 34 cases failed with 101 failures, cold_start_ss_hot_bottom and cold_start_ss_hot_top, both ending in cal_fail. The trial values were not kept.

## Figures on the repaired sampler

The model bench at tt, ss_hot and ff_cold (commit 33fccc3, fits from the schematic, model) read the flips 42.1 to 43.9 ps before the lock points, moving -0.0014 to -0.0031 ps a code. Every calibration ended cleanly with cal_errors 0, relock_ns 64 to 80, relock_drift_ns 76 to 84, no slip and table_residual_mhz 7.12 to 9.55. centre_error_mhz was 0.88 at tt and missed at ss_hot (1.61) and ff_cold (1.49), because the centring's rounding of a middle between two codes relied on a flip near the pull's peak; the centring was then mended (note "Centring after the polarity sampler's own clock"). The logic testbench with the fitted flips passed its 34 cases (a working revision whose commit was not kept, real-number model), with every stored entry within 1.07 MHz of its lock range's centre. The loop bench at tt locked with no slip, settle_error_pct 10.0 and 1.34 mW (a working revision whose commit was not kept, schematic and model).

N = 24's flips stand for N = 12 at the same ring phases. No bench has read the flips at N = 12 (open list, model-pol-n12).

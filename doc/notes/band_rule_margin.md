# Band rule: log margins against counts

## Failure

The merged loop bench applies the band rule to the band ends it measures and must run in the band that the logic's calibration picks for N = 24. At ff_cold it ran in band 1, while the model bench's calibration, which runs the logic of rtl/, picked band 2 (`signoff sim loop` and `signoff sim model`, ff_cold, 2026-12-21; model.cal_band_n24 = 2). At tt and ss_hot both took band 0.

## Cause

lib/tcl/bandrule.tcl, which the oscillator, ring, loop and model benches use, takes the band with the largest min(ln(hot top / (f + m)), ln((f - m) / cold bottom)), as datasheet section 3 states the rule. The sequencer (rtl/sequencer.sv) takes the largest min(hot top - (f + m), (f - m) - cold bottom) in counts, and also asks that the measured top and bottom lie more than one count beyond the target at the present temperature. At ff_cold bands 1 and 2 both serve 6.0 GHz with room to spare, and the two measures rank them the other way: band 1 has log margins 0.458 and 0.454 and spares of 3.49 and 2.18 GHz, band 2 has 0.353 and 0.626 and 2.55 and 2.78 GHz (band ends of the model bench's fits at -20 °C).

## Attempt: the benches take the logic's rule

The Tcl rule was changed to the logic's (smaller spare in hertz, one-count reach check), with tests of the ff_cold case. Every bench then took band 2 for 6.0 GHz at ff_cold, and each was run once there (`signoff sim ... --corner ff_cold`, 2026-12-21, schematic and model):

- osc: every row met, fmax in band 2 10.317 GHz, overlap_min 0.353;
- ring: fine_step_n12 and fine_step_n24 met (0.0133, 0.0280);
- model: with the pull, lag and split fitted at band 2, C 14, F 122, the cold start from the top code end ended in cal_fail on reference edge 24,231 (its calibration had ended on edge 16,729 with the pull fitted in band 1), so cal_errors read 8 and 168 of 336 ratio changes did not hold; relock_drift (92 ns), the drifts, headroom and table_residual (5.95 MHz) were met. The pull fitted in band 2 advances by up to 0.094 and delays by up to 0.132 ring cycle, against 0.100 and 0.112 in band 1.

The change would have turned two met model rows into misses, so it was taken back at the time; the cause of the cold-start failure is given below.

## Attempt: the logic takes the datasheet's rule

The sequencer was changed to compare the log margins as the datasheet states them, without a logarithm: for each band that serves, one shift-and-add multiplier forms hot top x cold bottom and (32 N - m)(32 N + m) in 24 cycles, which tells which of the two margins is the smaller as a ratio, and then that ratio against the best band's so far, again by cross-multiplying, a tie keeping the faster band. Synthesis grew from 30,049 to 30,876 generic cells and from 1,838 to 1,910 flops. The logic testbench's cold starts gained a check of every stored entry's band against the rule computed in real numbers from the model ring's band ends: on the present sequencer it fails in 6 of the 30 cases (the slow-hot fit puts N = 16 in band 2 where the rule gives band 1, the fast-cold fit N = 20 in band 3 where it gives band 2), on the changed one in none (logic bench, 2026-12-21). Both are kept, not applied, in doc/notes/attempts/band_rule_log_rtl.patch.

The model bench then ran once at each corner with the changed sequencer (`signoff sim model`, 2026-12-21, model):

- tt: every row as before or better, relock 76 ns, relock_drift 92 ns, cal_band_n24 0, table_residual 12.5 MHz (still over 10);
- ff_cold: cal_band_n24 1, as the loop bench; but the cold start from the top code end ended in cal_fail on reference edge 24,230, so cal_errors read 8 and 168 ratio changes did not hold; relock_drift 88 ns;
- ss_hot: the calibration from 110 °C ended on edge 19,931, after the 20,000 cycles less 200 that the bench gives it, because the band choice adds about 50 cycles for each band that serves; the run with a longer window was not finished.

The same cold start failed on about the same edge (24,231) in the first attempt, in band 2 with the pull fitted there, and passed with the present sequencer and the pull fitted in band 1. So the failure belongs to calibration from the top code end at ff_cold with some band choices, and the present choice happens to pass it.

A trace of the failing run (the same deck rerun on a copy whose model logic top prints the sequencer's state at every change; the print is not in the product) shows where. The N = 24 entry, band 1, C 20, F 109, passes its lock window from reference edge 21,673 and enters the dwell in which the tracker converges; after 40 cycles of dwell the lock detector drops, the rotation check with injection off finds no offset and reloads the same codes, the window passes again, and the round repeats every 96 cycles. A passed window clears the attempt count and a loss in the dwell does not add to it, so nothing bounds the rounds; the calibration ended only when three windows in a row failed, on edge 24,230. The loss is a lock-point change: 38 cycles into the dwell bb_pol flips once while both cycle counts stay exact and the tracker has not stepped F, the detector's run of unchanged bb_pol restarts, and its slip flag rises because this is the second lock-point change since the window's restart. That fits the tracker's dropped pulses moving a ring held off its lock point onto the other one, which architecture section 4 answers with the trimmed sampler null, the centring and the lock detector's rule for bb_pol (MR-6). The change was taken back, because it turned two met rows into misses.

## Cause of the cold-start failure

The lock-point changes in the trace were not the ring's. The model bench starts its ratio changes on cycle 20,000 and moves the model ring's phase by half a cycle, through the arrival offset, 48 cycles apart from there on. At ff_cold the calibration from the top code end had not ended by then: the N = 24 entry began its search on edge 19,787 with the changed sequencer. The half-cycle jumps of the ring phase on edges 21,682 and 21,730 are those offsets, and each one changed bb_pol. Both attempts failed the same way because both calibrations ran past 20,000 cycles, while the present sequencer with the pull fitted in band 1 ends on edge 15,454. At ss_hot the changed sequencer ended on 19,931, inside the 200 cycles the bench keeps before its first request.

## Fix

The model bench now gives calibration 26,000 cycles and reports a calibration that ends inside the 200 settle cycles before the first request as a calibration error with the cycle it ended on (tests/model_bench.test), so a calibration that overruns can no longer show up as a lock failure.

With that window both rules calibrate cleanly at ff_cold, and the choice between them falls to the rows after the ramps. The model bench ran once at each corner with the sequencer on the datasheet's log rule (`signoff sim model`, 2026-12-21, model): tt and ss_hot as before (cal_band_n24 0, relock 76 and 88 ns, relock_drift 80 and 76 ns), ff_cold cal_errors 0 with cal_band_n24 1 as the loop bench, but table_residual 17.2 MHz and 48 changes to N = 24 after the ramp up not held, because band 1 leaves the N = 24 entry 17 MHz off after the ramp. The present sequencer's band 2 left it 6.0 MHz off in the CI run. The benches therefore take the logic's rule (lib/tcl/bandrule.tcl, spares in hertz with the one-count reach check, tests/bandrule.test), and the sequencer keeps its rule in counts. The changed sequencer and its testbench check stay in doc/notes/attempts/band_rule_log_rtl.patch.

At tt and ss_hot the two rules take the same bands for 3.0 and 6.0 GHz with the oscillator bench's band ends of the CI run; at ff_cold the bench's band for 6.0 GHz moves from 1 to 2.

With the benches on the logic's rule and the longer window, the model bench at ff_cold ran clean in band 2 (`signoff sim model --corner ff_cold`, 2026-12-21, model): cal_errors 0, cal_band_n24 2, relock 72 ns, relock_drift 80 ns, table_residual 5.69 MHz, calibration from the top end done on cycle 20,906. The loop bench ran band 2 at ff_cold (`signoff sim loop --corner ff_cold`, 2026-12-21, schematic and model): locked, power 1.42 mW, settle_error_pct 5.7.

The rounds of lock window, dwell and rotation check that a passed window restarts are still unbounded in the sequencer.

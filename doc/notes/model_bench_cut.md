# Model bench CPU time by part

The model bench prints the CPU seconds of every part it runs (cpu_points_s, cpu_lag_s, cpu_split_s, cpu_pull_s for the block fits and one cpu_NAME_s for each of the six deck runs), so a cut can be judged part by part. The bench is over the 7 CPU minutes a corner of architecture Table 4, and this note records the cuts made, the cuts refused and what remains.

## 1. CPU by part

Table 1 lists the parts at tt before and after the one cut kept (signoff sim model --corner tt, 2026-12-20, one run each, the machine's other cores busy with other runs at a load average of 6 to 8). Block fits run on the schematic, and the deck runs are the phase-domain model.

| Part | Before (s) | After (s) |
|------|-----------:|----------:|
| free-running points, 4 bands at -20, 45 and 110 °C | 162 | 166 |
| code lag | 34 | 43 |
| period split | 35 | 41 |
| one-pulse response at the 6.0 GHz codes, 32 pulses, with its free run | 125 | 116 |
| ramp_up_n12 (286,236 cycles) | 114 | 96 |
| ramp_down_n12 (286,236 cycles) | 113 | 95 |
| ramp_up_n24 (270,108 cycles) | 97 | 84 |
| ramp_down_n24 (270,108 cycles) | 98 | 83 |
| start_bottom (28,072 cycles) | 10 | 9 |
| start_top (28,072 cycles) | 9 | 9 |
| bench | 843 | 771 |

The block fits did not change, so their columns show the machine's load noise, about 10 to 25%. The deck runs came down by 15%, from 441 to 374 s. The four 1 ms ramps are 1 M of the 1.17 M reference cycles and cost 357 s on their own, and the fits 366 s, so each is about 6 minutes and the bench cannot reach 7 minutes without a cheaper deck per reference cycle and cheaper block runs.

## 2. Cut kept: status as text

XSPICE evaluates every bridge on every iteration of every time point, whether its input moved or not, and the deck takes about 20 iterations a reference cycle. Four of the 26 output bridges carried only locked, cal_done, cal_fail and refused, which no part of the ring reads. The logic's top now prints locked, cal_done and cal_fail with the number of the clock edge after which they hold, once at edge 0 and on every change, and the bench builds its per-edge lists from those lines. refused was read by nothing.

A 40,000-cycle calibration and lock at 25 °C with the typed figures (scratch) gave the same ring phase at every edge, to the last digit written, and the same locked, cal_done and cal_fail at every edge as the deck with the bridges, with 133,755 against 133,776 time points and 840,727 against 840,775 iterations (the 21 points were the bridges' own ramps). Table 2 lists the bench's figures at tt from the two runs of Table 1.

| Figure | Before | After |
|--------|--------|-------|
| fit_pull_peak, fit_pull_slope, fit_lock_phase | 0.11248, 0.88801, 0.46716 | same |
| fit_tau_ps, fit_period_split_pct | 92.794, 0.011353 | same |
| cal_errors | 0 | 0 |
| relock_ns, relock_failures | 92, 0 | 92, 0 |
| relock_drift_failures | 1 (ramp_up_n12, N = 22 to 18 at phase 0/8) | 1, the same change |
| slips_n12, slips_n24 | 0, 0 | 0, 0 |
| headroom_steps | 927.8 | 927.8 |
| table_residual_mhz | 12.476 | 12.476 |
| calibration done on cycle (six runs) | 15,851 15,770 15,851 15,770 18,015 15,526 | same |

At ff_cold the bench after the cut took 923 CPU s (signoff sim model --corner ff_cold, 2026-12-20), against 948 in the CI run before it, with the same figures as that run: cal_errors 0, one change not held after calibration (N = 12 to 14 at arrival phase 1/8), three not held after the ramp down at N = 12, no slip, headroom_steps 670.408 and table_residual_mhz 7.44585. Its deck runs took 399 s and its block fits 491 s (points 191, lag 47, split 78 with its rerun at 0.75 of the step, response 175 at the corner's 1.65 ps step), so at ff_cold the fits alone are over 7 minutes.

## 3. Cuts refused

Table 3 lists the cuts that were looked at and not made.

| Cut | Why refused |
|-----|-------------|
| calibration interval below 20,000 cycles | start_bottom ends its calibration on cycle 18,015 at tt and the first lock is checked over the 200 cycles before the first request, so little can go, and a shorter interval saves under 1% |
| ratio-change interval below 48 cycles | a change that is not locked at the end of its interval counts as not held, and the open misses at tt and ff_cold are of that kind, so a shorter interval would change what the relock rows count |
| 24 pulses in the one-pulse response instead of 32 | the slope at lock is read from the points within 0.05 cycle of the lock points, so fewer pulses leave fewer points there (note on the pull slope), and every model figure follows the pull |
| frequency of the response's sweep from the fitted points instead of its own free run | saves about 10 s, but moves the phases that the sweep samples and so the fitted pull |
| no period split run | the architecture's model carries the split as a periodic frequency term |
| the ring model's clock output held still, since no bridge reads it | a 40,000-cycle run took the same 3.344 points a cycle and 6.286 iterations a point (scratch), so the output costs nothing |

## 4. Where the deck's time points go

A 40,000-cycle run with the raw time points written (typed figures, 25 °C, scratch) took 3.75 points a reference cycle over its last 2,000 cycles, locked. Against a floor of about 0.1 point in every fortieth of a cycle, 0.78 point a cycle fell within 0.05 of a cycle after the falling reference edge, where the logic's clock falls 20 ps after it. With the clock's falling edge moved to 0.4 of the cycle the extra points moved with it, so each falling clock event costs an analog time point, while the rising events do not show. The bound of the step to 0.45 of the period allows about 2.2 points a cycle, so these points are about a fifth of the deck's points in lock. A clock that fell 5 ps after it rose took 2.29 points a cycle and 3.2 iterations a point, but calibration failed on cycle 7,439 with its table empty. The logic launches inj_en on the falling edge (bb_track), and the cause of the failure was not traced. With inj held high by a source instead of its bridge the deck took 2.52 points a cycle, although inj_en changes only twice in 16 cycles, and a d_buffer between the logic and that bridge left 3.25, so the extra point belongs to the inj bridge at the falling clock event and not to a change of its level. A deck that keeps that event off the analog grid without moving the clock is the next place to look. It was not tried here, because the figures' spread under a changed grid needs its own runs.


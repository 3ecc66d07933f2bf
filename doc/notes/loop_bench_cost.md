# Loop bench cost

The loop bench was planned at 12 CPU minutes a corner and took 16.2, 16.5 and 27.9 at tt, ss_hot and ff_cold in the CI run. Almost all of it is the closed loop, one transient of the whole deck, which costs about 44 ms of CPU for each time point at 4 Newton iterations a point. The code search and the run before the first pulse take the rest. Every bench run below is `signoff sim signoff/tileclock.toml loop` on 2026-12-20, on a machine loaded with other benches (load average 7 to 10 on 8 cores), which makes the CPU column good to about 15%.

## 1. Where the time goes

Table 1 splits the bench at tt before and after the cuts of section 2, run one after the other on the same machine (signoff sim loop, tt, schematic). The parts of the closed loop are shares of its CPU time in proportion to its accepted time points, because ngspice gives no CPU time within one transient. Time points do not depend on the machine's load, and the CPU of a single deck moved by up to 20% between runs with the same points (the run before the first pulse took 41.2 and 49.9 CPU s for 1,282 and 1,297 points).

| Part | Points before | CPU s before | Points after | CPU s after |
|------|---------------|--------------|--------------|-------------|
| code search, band walk (one free run) | 811 | 48.7 | 710 | 40.2 |
| code search, C = 0 and two fine codes (three free runs) | 1,564 | 54.8 | 1,378 | 53.4 |
| run before the first pulse | 1,282 | 41.2 | 1,297 | 49.9 |
| closed loop, start to the first pulse (2.17 ns) | 1,181 | 52.0 | 1,179 | 49.9 |
| closed loop, first two cycles, up to settle_ns | 2,500 | 110.0 | 2,452 | 103.8 |
| closed loop, cycles 2 to 12, lock window and power | 12,672 | 557.5 | 12,260 | 519.2 |
| closed loop, cycles 12 to 14, the logic's declared lock | 2,539 | 111.7 | | |
| closed loop, after the last pulse | 626 | 27.5 | 120 | 5.1 |
| whole bench (/usr/bin/time, user and system) | | 1,008 | | 825 |

The closed loop costs about 43 ms of CPU a time point at 4.0 Newton iterations a point, and KLU in place of the sparse solver gave the same CPU on the same deck, so the time is spent in the device models. The first 200 ps of the closed loop and of the run before the first pulse hold about 545 points each, against about 60 at the bench's step, because of the start-up breakpoints (section 4).

## 2. Cuts kept

The table lists the cuts that the bench now makes.

| Cut | Saving at tt |
|-----|--------------|
| The closed loop and the run before the first pulse run with the transient tolerance trtol of 7, set by `set xtrtol=7`. ngspice lowers it to 1 for any deck with an XSPICE device, and the free runs of the code search have none, so the loop ran at a tighter step control than the runs that chose its codes. At tt and over the same 14 cycles, the closed loop took 18,468 time points against about 19,000 and 73,466 Newton iterations against about 78,000, with 1 rejected point against 892. | about 6% of the closed loop |
| The closed loop runs 12 reference cycles from the first pulse instead of 14. The lock measurement needs its window of 10 cycles and 2 more, settling is read 2 cycles in, and the power window then holds the last 10 cycles. The logic declares lock on the 15th reference edge after reset release, which now falls after the run, so logic_lock_ns is no longer printed. The bench still prints the logic's lock window, which at the last pulse at tt held runs of 7, 6 and 7 good cycles of the 8 that lock needs. | 2 of 14.5 cycles |
| The closed loop ends 0.4 ns after its last pulse instead of 2 ns. No measure reads that time beyond the ring edge that follows the last pulse. | 1.6 ns |
| Each free run stops after (skip + periods) cycles of a ring at 0.8 of its guess instead of one cycle more. Its time points up to the last timed rise are unchanged, so t_first and t_last are the same to the printed digit (four free runs at tt, 811 against 710 points in the first). The search still returns the same codes to the model and agree benches. | 12% of the search |
| At ff_cold the closed loop starts at 70 time points a ring cycle instead of 100 (section 3), and a run that stops on a collapsed step is run again at 100. | 30% of the ff_cold closed loop |

## 3. Step at ff_cold

At ff_cold the closed loop has stopped on "timestep too small" at 50 points a ring cycle in every run since the whole deck was built (notes "Loop at ff_cold stopped on a collapsed step" and "Loop at ff_cold paid for a failed closed run"). The cut bench did the same at 50 points: its closed loop stopped at 2.15868 ns, at the first pulse (its rerun at half the step was not completed), and at 70 points it ran through (table 3).

The stop is not a truncation limit. The step falls to about 1e-23 s and the Newton iteration still fails, so no smaller step recovers the point once it has failed, and the warnings name a different node each time. A scratch copy of the ring bench's one-pulse deck that stops the same way (tt, 3.0 GHz codes, 6.67 ps, at 1.78172 ns, trouble reported at xbias.pd_b) gave the same stop in each trial of table 2 below, and so did the loop deck's own run before the first pulse at ff_cold without its start-up breakpoints (stop at 46 ps).

| Trial | One-pulse deck, tt | Loop deck start, ff_cold |
|-------|--------------------|--------------------------|
| as built | stop at 1.78172 ns, singular matrix at a fine varactor's thermal node | stop at 46.0 ps |
| every BSIM-CMG thermal terminal grounded | same stop, singular matrix at the same varactor's internal drain | same stop |
| KLU in place of the sparse solver | same stop | same stop |
| gear in place of trap | stop at 2.26 ns | runs through |
| no rshunt | stop at 1.74 ns | |
| each varactor's source through 1 ohm | same stop, singular matrix in inj_switch | |
| pivtol 1e-20 | same stop | |
| itl4 of 100 | same stop | |

The kit's BSIM-CMG has no voltage limiting ($limit is not used), and every device carries source and drain resistances of 1 mohm (RSHS = RSHD = 0, clamped to 1 mohm), so a large Newton update taken at a large step can carry the iteration to a point it does not leave. The fast devices at ff_cold and the sharp pulse edges make such an update likeliest there, which fits a stop at a pulse or at the kicked start, but the failing device was not found. Gear damps the start but moves the ring's frequency away from the trap-based code search, so it was not taken.

The smaller step at ff_cold is therefore still needed. The phase step bench had run the whole deck through at ff_cold at 70 points a ring cycle (note "Phase step misread at the loop bench's time step"), the loop bench ran through there as well, and 70 points cost about 0.7 of the 100 used before.

## 4. Cuts refused

These were looked at and not made.

- The code search stays. The preset start takes its codes from the bench (datasheet section 5.1), and the logic's default entry (band 0, C = 23, F = 95) is a middle code, which runs the ring near 4 to 5 GHz (3.92 GHz in band 2 at tt, 4.91 GHz in band 2 at ff_cold), far outside the lock range at 6.0 GHz. The model and agree benches take their codes from the same search.
- The start-up breakpoints stay. Without them the run before the first pulse stopped at 46 ps at ff_cold, while the closed loop's start ran through at 50 and 70 points (scratch, first 0.3 ns).
- Fewer points a ring cycle were refused by the notes on the phase step bench's time step and on the oscillator bench's cost trials.

## 5. Runs

Table 3 lists every figure of the bench before and after. "Before" at tt is the bench as it stood, run side by side with the cuts; at ff_cold it is the run of note "Loop at ff_cold paid for a failed closed run", since no second ff_cold run of the old bench fitted in.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|--------|-----------|----------|----------------|---------------|
| locked | 1 | 1 | 1 | 1 |
| settle_ns | 7.9998 | 8.0000 | 8 | 8 |
| power_mw | 0.99086 | 0.99057 | 1.1611 | 1.1616 |
| cpu_s_per_ring_cycle | 2.379 | 2.238 | 3.336 | 3.059 |
| lock_point | 1 | 1 | 1 | 1 |
| slips | 0 | 0 | 0 | 0 |
| initial_error_deg | 127.34 | 127.79 | 128.54 | 127.54 |
| settled_error_deg | 177.15 | 178.24 | -179.08 | 179.22 |
| logic_lock_ns | 55.949 | not reached | 55.96 | not reached |
| f_free_ghz, band, C, F | 5.9995, 2, 5, 118 | same | 5.9995, 3, 8, 141 | same |
| cpu_search_s | 103.5 | 93.6 | 113.2 | 145.3 |
| cpu_pre_s | 41.2 | 49.9 | 43.4 | 46.7 |
| cpu_loop_s | 858.7 | 678.0 | 1204.4 | 926.7 |
| bench, CPU minutes | 16.8 | 13.8 | 22.7 | 18.7 |

A run with only the tolerance, the shorter tail and the shorter free runs (tt, 14 cycles) gave 127.79, 178.25 and 0.99057 mW and logic_lock_ns 55.951 for 893 CPU s, so the 12-cycle cut moves no figure by more than 0.02 degree, and the moves of initial_error_deg and settled_error_deg by 0.45 and 1.1 degrees at tt come from the tolerance. With trtol of 7 the closed loop's steps near the pulses grow to the bench's step, as in the free runs that set the codes, and the first pulse and the lock point shift by under 0.005 of a ring cycle. At ff_cold the step went from 100 to 70 points as well, and the settled error moved by 1.7 degrees across the wrap at 180 degrees. locked and settle_ns keep their figures. power_mw moved by 0.0003 mW at tt and 0.0005 mW at ff_cold (0.03 and 0.04%), which still reads 0.991 mW at tt and turns 1.161 into 1.162 mW at ff_cold at the datasheet's three digits. Neither error is a row.

A second tt run of the cut bench gave the same figures to the printed digit for 820 CPU s (13.7 minutes). The bench stays over its 12 minutes. At tt it takes 13.7 to 13.8 CPU minutes on this machine, where the bench before the cuts took 16.8, against 16.2 in the CI run, which puts it near 13.3 minutes in a CI run. At ff_cold it takes 18.7, where 22.7 was taken on a quieter machine and 27.9 in the CI run, because the closed loop still runs at 70 points. At ss_hot the cut bench took 874 CPU s (14.6 minutes, against 16.5 in the CI run), with search 171.7, run before the first pulse 52.2 and closed loop 645.7 CPU s, and locked 1, settle_ns 8, power_mw 0.91763, initial_error_deg 127.9 and settled_error_deg -176.18, against 0.91765, 127.8 and -176.15 in an ss_hot run of the old bench earlier that day. Its band walk measures three bands and takes 118 CPU s of the search.

Two parts remain that no figure reads, and neither was cut. The start-up breakpoints cost about 20 CPU s in each of the two runs at tt, and they are needed at ff_cold for the run before the first pulse. The 2 ns before the first pulse in both runs is longer than the ring needs (its period is steady within 0.3 ns of the kicked start), but it also sets the phase of the free-running divider against the reference, and the phase step bench shares it. Together they come to under a minute at tt, which would still leave the bench over 12 minutes.

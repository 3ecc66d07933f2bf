# CI run time against architecture Table 4

Architecture Table 4 gives each transistor bench a CPU budget per corner so that the whole CI run, faults included, stays under 200 CPU minutes and a two-core machine finishes within CI's two hours. The first CI run with every bench built took about 275 CPU minutes. Each bench was then cut on its own, measured side by side at one corner with its figures compared, and the CI run of 2026-12-21 took about 222 (README section 2.1 lists it per bench and corner). The total is still over 200, and every transistor bench is still over its own figure.

## 1. Attempts per bench

The table lists the cuts recorded for each bench, in order. The notes named give the runs, the CPU per part before and after, and the cuts refused with their reasons.

| Bench | Budget (min) | Cuts recorded | CI run before (tt / ss_hot / ff_cold) | CI run after |
|-------|--------------|---------------|---------------------------------------|--------------|
| osc | 8 | single steps timed on all stage crossings (osc_bench_cost.md); six trials, five refused (osc_cost_trials.md); walks that carry the ratio change, shorter split run (osc_cost_parts.md) | 15.8 / 15.0 / 17.3 | 14.0 / 13.3 / 15.3 |
| ring | 6 | seeds at the response's peaks only, the seeded null outside CI; one step a corner (ring_bench_cost.md, ring_ff_cold_step.md); events two cycles apart, one hold pulse, band ends at the corner's step, ff_cold at 2.0 ps | 20.1 / stopped / 31.2 | 14.8 / 14.5 / 21.6 |
| loop | 12 | half step at ff_cold only where the run stops (loop_ff_cold_half_step.md); the search's transient tolerance, 12 cycles, shorter free runs and tail, ff_cold at 70 points a cycle (loop_bench_cost.md) | 16.2 / 16.5 / 27.9 | 13.0 / 13.9 / 19.1 |
| model | 7 | edges from time, clocks and controls from d_source, step at 0.45 period (model_step_cost.md); status lines instead of four bridges (model_bench_cut.md) | 12.8 / 12.5 / 15.8 | 11.6 / 11.0 / 13.2 |
| agree | 6 | 70 points a ring cycle in the step (phasestep_time_step.md); three pulses in lock before the step (agree_bench_cut.md) | 12.6 / 13.5 / 15.6 | 10.2 / 11.1 / 14.8 |
| logic | 1 (no corners) | self-checking testbench in Verilator, reset test in Icarus (logic_bench_cost.md) | 7.3 | 1.2 |

## 2. What is left

What remains in each bench is set by what its rows read, at the cost of a BSIM-CMG time point.

- The oscillator sweep (about 500 s a corner) holds every coarse code of both bands used at the corner for two timed cycles at 35 points a cycle; coarser steps, fewer cycles and fewer codes were refused for the figures they moved.
- The ring bench needs 24 sweep pulses, ten seeded decks and a whole reference cycle before each of eight decision edges, and each deck pays a fixed start.
- The loop's closed loop costs about 44 ms a time point with every block on transistors, and 12 reference cycles are what the lock window, settling and power need.
- The model bench's four 1 ms ramps take about 6 minutes and its block fits about 5 at every corner, each on its own near the 7 of its budget.
- The agree bench's whole-deck phase step takes 441 to 525 s.

Meeting 200 minutes would need a cheaper transistor deck per time point (fewer devices in the idle loads that the architecture asks every bench to keep) or fewer simulated cycles than the rows need. Neither is a cut a bench can make on its own, so the total stays on the open list with each bench over its figure.

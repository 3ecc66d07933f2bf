# Loop bench: lock, settling, power and agreement from one transient

## 1. What changed

The transistor phase step of the agree bench and the closed loop of the loop bench were two runs of the same whole deck from a phase error, 441 to 525 CPU s a corner each. The loop bench of benches/model.tcl (`tclsh benches/model.tcl loop`) now makes one whole-deck transient per corner and replaces both. Before it, it measures at the corner's temperature:

- the ends of the four bands from one points run (fits::freq_points at one temperature), from which the band rule (lib/tcl/bandrule.tcl) picks the band for 6.0 GHz, as calibration does, and the codes that the points put nearest 6.0 GHz;
- the ring with its loads at those codes, with F moved by secant steps until the ring lies within one fine step of 6.0 GHz (loop::refine, at most four free runs; two at each corner here);
- the one-pulse response at the final codes, 32 pulses, fitted as the model's pull (ringfit::pull).

The whole deck then starts from the logic's preset entry with the first pulse placed 120 degrees of the ring after a rising crossing of the run before it (injection off), about -0.17 ring cycle from the lock point, and runs 12 reference cycles (benches/lib/closed_run.tcl). Errors are read 1.5 ring cycles ahead of each pulse against the circular mean of the last 10 pulse phases. The model runs from the transistors' first error with the pull fitted at the same codes (model_deck::settle_run).

The bench used to preset the band whose middle code runs nearest 3.8 GHz (band 2 at tt), which calibration never picks for N = 24. It now uses the rule's band, 0 at tt and ss_hot and 1 at ff_cold.

## 2. Design failure met

The first run at tt missed the agreement row, 20.8% against 20, because the model's pull fell from its peak to the unstable zero in a straight line while the response stays at its peak out to about 0.2 cycle. The pull now has a flat peak a side and a fitted fall (doc/notes/loop_pull_shape.md). The same run at ss_hot gave 5.6% with the old pull.

## 3. Figures

`signoff sim signoff/tileclock.toml loop --corner C` on 2026-12-21, schematic and model, the three corners run side by side in their own copies of the tree on 8 cores.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| band (rule balance) | 0 (0.230) | 0 (0.045) | 1 (0.454) |
| codes C, F | 16, 159 | 1, 104 | 21, 86 |
| locked, lock point, slips | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| settle_ns transistors / model | 7.10 / 7.70 | 7.47 / 7.85 | 6.98 / 7.59 |
| settle_error_pct | 8.6 | 5.0 | 8.7 |
| power_mw (10 cycles) | 1.34 | 0.92 | 1.67 |

## 4. CPU by part

CPU seconds as the bench prints them (cpu_*_s), with user plus system time of the whole command from /usr/bin/time.

| Part | tt | ss_hot | ff_cold |
|------|----|--------|---------|
| band ends, points run | 66 | 61 | 71 |
| code refinement, two free runs | 46 | 42 | 55 |
| one-pulse response, 32 pulses | 90 | 77 | 133 |
| run before the first pulse | 63 | 58 | 62 |
| closed loop, 12 reference cycles | 937 | 840 | 963 |
| model run | 0.02 | 0.02 | 0.02 |
| whole command | 1,207 | 1,084 | 1,290 |

The bench takes 18 to 21.5 CPU minutes a corner against the 14 of architecture Table 4, where the two benches it replaces took 23 to 34 in the CI run before (loop 13.0 to 19.1, agree 10.2 to 14.8). The first tt run, beside one other run, took 1,049 CPU s with a closed loop of 840 s, so the load of three runs at once added about 12%. The closed loop is the same deck as before, now at 70 points a ring cycle at every corner (doc/notes/loop_bench_cost.md), and costs 2.8 to 3.1 CPU s a ring cycle in band 0 at tt against 1.88 in band 2 at tt in the CI run before; what makes band 0 dearer was not measured.

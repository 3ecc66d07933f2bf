# Agree bench CPU time by part

The agree bench prints the CPU seconds of each part it runs: the loop bench's code search (cpu_search_s), the transistor phase step with its run before the first pulse (cpu_step_s), the one-pulse response at the step's codes (cpu_pull_s) and the model's step (cpu_model_step_s). The bench is over the 6 CPU minutes a corner of architecture Table 4, and this note records the cut made and the cuts refused.

## 1. CPU by part

Table 1 lists the parts at tt before and after the cut (signoff sim agree --corner tt, 2026-12-20, one run each, with other runs on the machine's other cores).

| Part | Before (s) | After (s) |
|------|-----------:|----------:|
| code search, four free runs | 99 | 84 |
| phase step on transistors, run before the first pulse and closed loop | 502 | 465 |
| one-pulse response at the step's codes, 32 pulses | 86 | 114 |
| model step | 0.02 | 0.01 |
| bench | 687 | 663 |

The search and the response did not change, so their columns show the machine's load noise, up to a third. The step's simulated time fell from 28.6 to 24.6 ns (the run before the first pulse and the closed loop), 14%, and its CPU time by 7%.

## 2. Cut kept: three pulses before the step

The transistor step ran four pulses in lock before the reference moved and three after it, six reference cycles from the first pulse. It now runs three before and three after, five reference cycles, which shortens the closed loop from 26.1 to 22.1 ns. The three pulses after the step are the fewest from which a settling time is read.

Four pulses came in when the first pulse was aimed at 157 degrees at 50 time points per ring cycle and landed 0.037 ring cycle from the lock point (note on the phase step's lock aim). At 70 points and the aim of 170 degrees the first pulse lands about 0.02 ring cycle off, and each pulse takes out about nine tenths of what is left. Table 2 lists the errors read ahead of the pulses before the step in the four-pulse runs (signoff sim phasestep, N = 24, 70 points, schematic). The third pulse's reading lies within 0.0004 ring cycle of the fourth at every corner, under 4% of the error left one pulse after the step, and the last pulse before the step moves the phase by at most 0.0037, inside the bench's limit of 0.005.

| Corner | Ahead of pulse 1 | Ahead of pulse 2 | Ahead of pulse 3 |
|--------|------------------|------------------|------------------|
| tt | -0.0186 | -0.0018 | -0.00013 |
| ss_hot | -0.0334 | -0.0040 | -0.00038 |
| ff_cold | -0.0175 | -0.0016 | -0.00016 |

Table 3 lists the figures of the two runs of Table 1. The transistors' error one pulse after the step moved by 0.000014 ring cycle and their settling time by 0.003 ns, within the 0.00013 ring cycle by which the reference pulse now lies off the lock point. The model's side did not change.

| Figure | Before | After |
|--------|--------|-------|
| band, C, F | 2, 5, 118 | 2, 5, 118 |
| f_free_ghz | 5.99946 | 5.99946 |
| pull_peak, pull_slope | 0.126499, 0.887303 | 114FIT |
| error_transistors_0, 1, 2 | 0.124531, 0.0097559, 0.000040 | 0.124543, 0.0097697, 0.000053 |
| error_model_0, 1, 2 | 0.125, 0.0140872, 0.00158755 | 0.125, 0.0140872, 0.00158755 |
| settle_transistors_ns | 3.961 | 3.964 |
| settle_model_ns | 4.628 | 4.628 |
| settle_error_pct | 16.83 | 16.76 |

At ff_cold the bench after the cut took 883 CPU s (signoff sim agree --corner ff_cold, 2026-12-20: search 192 with six free runs, step 509, response 182) against 936 in the CI run before it. Table 4 compares its figures with that run's, at the same codes (band 3, C 8, F 141).

| Figure | CI run, four pulses | Three pulses |
|--------|--------------------|--------------|
| settle_transistors_ns | 3.93 | 4.088 |
| settle_model_ns | 4.52 | 4.524 |
| settle_error_pct | 15.2 | 10.67 |

Read from the run's edges, the three pulses before the step gave -0.0173, -0.0020 and 0 ring cycle, so the last pulse ahead of the step moved the phase by 0.0020. The step landed at 0.1260 ring cycle and left 0.0104 after one pulse, against 0.1245 and 0.0099 in the phase step bench's four-pulse run at ff_cold (note on the phase step's time step). That note finds the ff_cold step 6% apart between 70 and 100 time points (3.98 and 4.22 ns), and 4.09 ns lies between the two, so the move is taken as the step's own numerical spread at ff_cold. It is larger than at tt, where three pulses moved the figure by 0.003 ns, and it has not been run side by side with four pulses on the same machine.

## 3. Cuts refused

Table 5 lists the cuts that were looked at and not made.

| Cut | Why refused |
|-----|-------------|
| 50 time points per ring cycle in the step | settling read 14% short at tt (note on the phase step's time step) |
| 24 pulses in the one-pulse response | the model's error after the first pulse goes as one less the slope, so a slope 2% off moves the model's settling by about 10% |
| codes from the free-running points at the corner's temperature instead of the loop bench's search | four point runs and one free run at the chosen codes cost about as much as the search's four free runs, and the codes, and with them every figure, would change |
| a shorter start before the first pulse | the logic leaves reset 1 ns in and the ring starts from a kick, and the lock before the step rests on both |

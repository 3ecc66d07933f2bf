# hazardfree-tileclock

hazardfree-tileclock is an injection-locked clock multiplier for the compute tiles of a many-tile accelerator. Each tile derives its own 3.0 to 6.0 GHz clock from a shared 250 MHz reference at ratios N = 12, 14, ..., 24. A three-stage differential ring is injection locked to the reference once per reference cycle, and switched capacitor banks, driven by counters and a bang-bang sampler, hold its free-running frequency inside the lock range as temperature moves. The IP is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5%, from -20 to 110 °C. Circuits are hand-written SPICE, the logic is SystemVerilog, and every run script is a Tcl make target. The datasheet is doc/datasheet.md.

## 1 Block diagram

The signal path is shown below.

```
ref_in -> BUFx4 -> ref_buf -> refclk -------------------------------------> logic clock, fd_rot
                                 |-> pulse_gen -> inj_p/inj_n -> inj_switch (across ring stage 0)
                                 |            -> bb_clk (pulse centre) --> bb_sampler -> bb_early, bb_pol
ring_osc (3 x ring_stage, 6 x cap_coarse, 6 x cap_fine) -> out_buf (ring/reference switch) -> spine
   |-> div2_tspc -> div_counter (M = N / 2) -> div_i, div_q -> fd_rot -> fd_up, fd_beat -> logic
bias_pd -> vring (starved ring supply, bias band)         logic -> codes, modulus, controls
```

## 2 Results

Every figure below comes from the transistor schematic (no layout is extracted). No figure comes from the model, which is not built yet. Every figure was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml`, benches osc and loop). The table lists the figures with the specification's limit and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench |
|--------|-------|--------|----|--------|---------|-------|
| lowest frequency, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.680 | 2.820 | 2.560 | osc |
| highest frequency, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 7.341 | 6.314 | 8.907 | osc |
| least band overlap, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.391 | 0.424 | 0.353 | osc |
| fmin with the band at a selection boundary (GHz) | 3.0 or less (own row) | 2.85 or less | 2.837 | 2.985 | 2.742 | osc |
| fmax with the band at a selection boundary (GHz) | 6.0 or more (own row) | 6.3 or more | 6.499 | **5.777** | 7.787 | osc |
| fine step at 6.0 GHz (MHz) | none (ring bench row pending) | 2.0 or less | 1.620 | 1.415 | 1.804 | osc |
| fine step at 3.0 GHz (MHz) | | | 0.405 | 0.351 | 0.456 | osc |
| codes C / F at 6.0 GHz | | | 5 / 111 | 1 / 103 | 8 / 131 | osc |
| codes C / F at 3.0 GHz | | | 38 / 89 | 41 / 66 | 36 / 116 | osc |
| bias band, middle-code frequency (GHz) | | 3.8 target | 2, 3.884 | 0, 3.861 | 3, 3.927 | osc |
| capacitive range fmax / fmin | | about 2.6 | 2.74 | 2.24 | 3.48 | osc |
| locked at N = 24 from a 128 degree start | 1 | | 1 | 1 | 1 | loop |
| settle_ns | | | 8.0 | 8.0 | 8.0 | loop |
| settled phase error (degrees, second lock point) | | | -167.0 | -160.5 | -165.3 | loop |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 0.990 | 0.917 | 1.160 | loop |
| CPU s per ring cycle, cpu_s_per_ring_cycle | | | 1.58 | 1.52 | 3.20 | loop |

A bold figure misses its limit and stands in signoff/pending. At ss_hot the fastest band is already selected, so the range at a selection boundary cannot reach 6.0 GHz with a capacitive range of 2.24 (doc/notes/band_range_tradeoff.md). The fine step at 6.0 GHz meets its 2.0 MHz budget at every corner. The loop settles within two reference cycles of a start about 128 degrees off and locks at the second lock point at every corner. At ff_cold its closed-loop run stops on a collapsed time step at 10.16 ns and is run again at half the step, which doubles its cost there (doc/notes/loop_cosim_start.md). The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies. The reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

### 2.1 Run time

The table lists the CPU time of each bench at each corner in the same CI run, against the plan's budget of 33 CPU minutes per corner for all benches (3 for osc and 6 for loop).

| Bench | tt | ss_hot | ff_cold | Plan |
|-------|----|--------|---------|------|
| osc (CPU min) | 6.6 | 5.9 | 7.7 | 3 |
| loop (CPU min, search + run before the first pulse + closed loop) | 10.3 | 10.4 | 19.8 | 6 |

The whole CI run took 25 minutes on 8 cores (82 CPU minutes), with the sign-off running benches and corners in parallel. The spec check took 20.5 minutes, bounded by the loop at ff_cold, and the planted fault's reruns of osc at every corner took 4.5 minutes. On a two-core machine the same run needs about 45 to 60 minutes of wall time, inside CI's two hours but over its 30-minute aim. Both benches exceed the plan's per-bench figures, while the three corners together stay under the plan's 99 CPU minutes for the analog benches.

## 3 Getting started

A fresh machine needs the tools listed in section 4. Two commands run the project:

| Command      | What it runs |
|--------------|--------------|
| `make lock`  | the main job: the closed loop on transistors at the typical corner (bench loop) |
| `make check` | the tests that CI runs: unit tests, the whole sign-off and the list of open items |

`make bench BENCH=osc CORNER=ss_hot` runs one bench at one corner. `make signoff` runs the sign-off alone.

## 4 Tools

The project needs these tools, which the machine image provides.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off (`signoff run signoff/tileclock.toml`); only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is on the open list |
| ngspice 45 with OSDI and XSPICE d_cosim | every circuit bench |
| ASAP7 under $PDK_ROOT | BSIM-CMG models (compiled OSDI) and the standard-cell netlists |
| Icarus Verilog 13 | the logic in d_cosim and its testbench |
| Yosys with read_slang | synthesis check of the logic |
| Tcl 8.6 with tcltest | run scripts, benches and tests |

## 5 Repository

The table lists where things are.

| Folder | Contents |
|--------|----------|
| circuits/ | one analog block a file; ring_osc and tileclock_analog are the parents |
| rtl/ | synthesisable SystemVerilog of the logic |
| benches/ | command benches (osc, loop) and the d_cosim deck fragment |
| lib/tcl/ | shared bench procs and the slip and lock measurement |
| scripts/ | build scripts (kit cells for OSDI, logic image, open-item list) |
| signoff/ | sign-off configuration, the locked limits and the open-item list (signoff/pending) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review and design notes |

## 6 Open items

Every row of the specification that is not met or not built yet, and every part not built yet, stands in signoff/pending with its reason. CI prints that list at the end of every run.

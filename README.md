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

Every figure below was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml` on a fresh clone, 2026-12-21). The Source column says where it comes from: the transistor schematic (no layout is extracted), the phase-domain model in ngspice, whose parameters the model bench fits to block runs of the same bench at the same corner, or the logic testbench's real-number model. The table lists the figures with the specification's limit, the project's own limit where the row is its own, and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench | Source |
|--------|-------|--------|----|--------|---------|-------|--------|
| band chosen for 3.0 GHz / 6.0 GHz | | | 3 / 0 | 3 / 0 | 3 / 1 | osc | schematic |
| lowest frequency in the band for 3.0 GHz, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.162 | 1.676 | 2.559 | osc | schematic |
| highest frequency in the band for 6.0 GHz, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 9.118 | 6.304 | 11.456 | osc | schematic |
| least band overlap over both bands, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.391 | 0.422 | 0.353 | osc | schematic |
| ring period split between the reference halves, period_split_pct (%) | 0.05 or less (own row) | 0.05 or less | 0.014 | 0.029 | 0.007 | osc | schematic |
| code settling after a ratio change, code_settle_ns (ns) | 5 or less (own row) | 5 or less | 1.19 | 1.00 | 1.04 | osc | schematic |
| single fine steps over their mean, least / greatest | 0.5 to 1.5 (own rows) | | 0.991 / 1.019 | 0.958 / 1.048 | 0.992 / 1.006 | osc | schematic |
| fine step at 6.0 GHz / 3.0 GHz, fit on rail-driven codes (MHz) | | 2.0 or less at 6.0 GHz | 1.075 / 0.517 | 1.428 / 0.641 | 1.137 / 0.453 | osc | schematic |
| coarse overlap across the banks' carry, C = 20 to 25, band 2 | 0.33334 or more (own row) | | 0.398 | 0.427 | 0.364 | carry | schematic |
| two-sided lock range at N = 12 / 24, nominal devices (MHz) | | 40 or more | 51.9 / 54.3 | 59.7 / 66.5 | 46.5 / 51.6 | ring | schematic |
| least lock range over five delvtrand seeds, N = 12 / 24 (MHz) | | | 45.4 / 46.6 | 55.6 / 60.9 | 34.2 / 43.3 | ring | schematic |
| fine step over the lock range, worst seed, step_ratio_n12 / n24 | 0.33333 or less | about 0.05 | 0.0115 / 0.0234 | 0.0117 / 0.0232 | 0.0133 / 0.0267 | ring | schematic |
| timing sampler's null against zero correction, nominal devices (ps) | | 1 or less | -4.04 | -3.85 | -2.27 | ring | schematic |
| dropped-pulse decisions of the wrong sign, of eight | | 0 | 4 | 4 | 4 | ring | schematic |
| band for N = 24: loop bench / model bench's calibration (cal_band_n24) | | | 0 / 0 | 0 / 0 | 2 / 2 | loop, model | schematic, model |
| locked at N = 24 from preset codes and a -0.17 cycle error, locked | 1 | | 1 | 1 | 1 | loop | schematic |
| settling from the first pulse, settle_ns, transistors / model (ns) | | | 7.10 / 7.70 | 7.47 / 7.85 | 6.98 / 7.59 | loop | schematic and model |
| model against transistors, settle_error_pct (%) | 20 or less | | 8.6 | 5.0 | 8.7 | loop | schematic and model |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 1.34 | 0.92 | 1.67 | loop | schematic |
| CPU s per ring cycle of the closed loop, cpu_s_per_ring_cycle | | | 2.80 | 2.61 | 2.94 | loop | schematic |
| cold-start calibrations off N f_ref, cal_errors | 0 | | 0 | 0 | 0 | model | model |
| worst relock of 336 ratio changes, relock_ns (ns) | 100 or less | | 80 | 88 | 76 | model | model |
| relock after the N = 12 ramps, relock_drift_ns (ns) | 100 or less | | 84 | 84 | 80 | model | model |
| slips over the 1 ms ramps, N = 12 / 24 | 0 / 0 | | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| headroom over the ramp, ramp_headroom (fine steps) | 8 or more (own row) | 8 or more | 928 | 213 | 670 | model | model |
| N = 24 entry after the ramp at N = 12, table_residual (MHz) | 10 or less (own row) | 10 or less | 14.4 | 25.2 | 6.0 | model | model |
| logic testbench failed checks / cases | 0 / 8 or more | | 0 / 30 | | | logic | real-number model |
| logic outputs unknown after reset (reset test in Icarus) | 0 | | 0 | | | logic | real-number model |
| worst relock in the logic testbench (ns) | | 100 | 88 | | | logic | real-number model |

The rows that miss are on the open list with their reasons. In the model, every ratio change relocks within 88 ns at every corner, and after the ramps within 84 ns. The pull now has a flat peak on either side and a fitted fall into its unstable zero, as the one-pulse response has (datasheet section 9.1, doc/notes/loop_pull_shape.md); with the triangle pull before it, the changes to N = 24 after the ramp down at ss_hot did not hold, and they hold now. At tt and ss_hot the N = 24 entry of the code table is still left 14.4 and 25.2 MHz from 6.0 GHz after the ramp at N = 12, more than the 10 MHz of the table residual. Three attempts at the residual are recorded (doc/notes/table_residual.md); the calibrated table already sits 6 to 12 MHz fast, because the timing sampler nulls 1.2 to 4.0 ps before the lock point (sampler trims in doc/notes/sampler_null_trim.md). Changes that arrive next to the pull's unstable point crawl towards a lock point, and the sequencer lets the lock window run on after a loss within 8 cycles of lock instead of stopping injection (doc/notes/model_relock_crawl.md). No slip occurs in any ramp at any corner. The model's parameters come from block runs of the model bench itself at the same corner: the ring's free-running frequency at five codes a band and three temperatures, the code lag through the kit drivers, the period split, and the pull from the one-pulse response at the 6.0 GHz codes (datasheet section 9.2 lists them). The logic testbench's real-number model takes its tables, lag, split and pull from the same fits.

The loop bench makes one whole-deck transient a corner. It runs the whole logic in d_cosim, started from the logic's preset start (datasheet section 5.1) in the band that the datasheet's band rule picks for N = 24 from band ends it measures at the corner's temperature, the band that the logic's calibration picks at every corner (doc/notes/band_rule_margin.md), at codes it moves until the free-running ring lies within one fine step of 6.0 GHz, with the first pulse about -0.17 ring cycle from the lock point. It runs 12 reference cycles after the first pulse, which the lock measurement, settling and power need; the logic's lock window then holds 6 or 7 of the 8 good cycles it needs, and the logic declares lock on the 15th reference edge, after the run (the model bench and the logic testbench show the lock declared). The model runs from the transistors' error at the first pulse, with the ring at the frequency measured at the codes and the pull fitted to the one-pulse response there, and settle_error_pct compares the two settling times (datasheet section 9.5, doc/notes/loop_bench_merged.md). The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies; the reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

The logic testbench runs 30 cases: nine checks of the model alone, cold starts at every ratio from both code ends at the typical, slow-hot and fast-cold fits, calibrations that cannot succeed (a dead ring and a target outside every band), refused requests, all 42 ratio changes, relock after a full ramp and from an entry 35 MHz off, a ring slipping beyond the lock range, div_i jittering on the sampling edge, rollover both ways, the 1 ms ramps from -20 to 110 °C and back at N = 12 and 24 (no slip, no lock drop), reset mid-run, bypass, power-down with park, and the preset start. The entry 35 MHz off relocks through the offset check, outside the 100 ns of an ordinary ratio change. The ramps run at the typical fit only. The testbench is built with Verilator, which has no unknown values, so the check of unknown outputs in reset mid-run cannot fail there; unknown outputs are judged by the reset test in Icarus, which asserts reset at power-up and at three points of a running cycle (doc/notes/logic_bench_cost.md).

### 2.1 Run time

The table lists the CPU minutes of each bench at each corner in the same CI run (cpu_s as each bench prints it), against the budgets of architecture Table 4.

| Bench | tt | ss_hot | ff_cold | Budget |
|-------|----|--------|---------|--------|
| osc | 12.8 | 12.5 | 14.4 | 11 |
| carry | 1.1 | 1.0 | 1.0 | 1 |
| ring | 13.9 | 13.8 | 21.6 | 11 |
| loop (band ends, codes, pull, run before the first pulse, closed loop, model) | 18.1 | 16.7 | 19.8 | 14 |
| model (block fits included) | 12.1 | 12.0 | 13.5 | 10 |
| logic (no corners) | 1.4 | | | 1 |

The CI run ended SIGNOFF OPEN, with every failing row on the open list. It took 36 minutes of wall time on 8 cores, alone on the machine, and 193 CPU minutes (user 11,401 s and system 159 s of .ci/run), under the 200 of architecture Table 4: about 186 for the spec check (osc 40, carry 3, ring 49, loop 55, model 38, logic 1), and the rest for the unit tests, the builds and the two planted faults (coarse_msb_weight reruns carry at every corner, logic_lock_ignores_pol reruns the logic testbench). Two more CI runs the same day, of the commit before (with other runs on the machine) and of the commit after (a documentation change, alone on the machine), took 187 and 214 CPU minutes, every bench 10 to 15% dearer in the last, so a run's CPU time moves by about 15% between runs of the same benches and the total is not yet held under 200; it stays on the open list (cpu-total). The loop bench replaces the loop and agree benches of the run before, which took 46 and 36 CPU minutes (doc/notes/loop_bench_merged.md). On a two-core machine the run would take at least 97 minutes of CI's two hours. Every bench still over its own budget is on the open list. The spur, switch, jitter, pull and flow benches and two planted faults are still to come, about 60 CPU minutes by architecture Table 4. The circuit fault that moves a model row (tests/faults/inj_switch_half.patch) is written and was run once outside CI, where it failed relock and relock_drift at tt (doc/notes/fault_inj_switch_half.md); as a [[fault]] entry it would rerun the model bench at three corners for about 36 CPU minutes more.

## 3 Getting started

A fresh machine needs the tools listed in section 4. Two commands run the project:

| Command      | What it runs |
|--------------|--------------|
| `make lock`  | the main job: the closed loop on transistors at the typical corner (bench loop) |
| `make check` | the tests that CI runs: unit tests, the whole sign-off and the list of open items |

`make bench BENCH=osc CORNER=ss_hot` runs one bench at one corner. `make signoff` runs the sign-off alone. Two longer runs sit outside CI: `make ring-mismatch CORNER=tt` runs the sampler null over the five delvtrand seeds, and `make plots RUN=... LABEL=...` draws the datasheet's lock transient from an agree run's folder.

## 4 Tools

The project needs these tools, which the machine image provides.

| Tool | Use |
|------|-----|
| signoff | the project's sign-off (`signoff run signoff/tileclock.toml`); only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is on the open list |
| ngspice 45 with OSDI and XSPICE d_cosim | every circuit bench |
| ASAP7 under $PDK_ROOT | BSIM-CMG models (compiled OSDI) and the standard-cell netlists |
| Icarus Verilog 13 | the logic in d_cosim in the loop bench, and the reset test |
| Verilator 5 | the logic as a d_cosim library in the model bench (built by ngspice's vlnggen), and the logic's self-checking testbench |
| OpenVAF | the model's Verilog-A ring |
| Yosys with read_slang | synthesis check of the logic (no latch, no multiply driven net) |
| Tcl 8.6 with tcltest | run scripts, benches and tests |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plot only; `make plots` installs it when it is missing |

## 5 Repository

The table lists where things are.

| Folder | Contents |
|--------|----------|
| circuits/ | one analog block a file; ring_osc and tileclock_analog are the parents |
| rtl/ | synthesisable SystemVerilog of the logic |
| benches/ | command benches (osc, carry, ring, model and loop in one script, logic), benches/lib/ with the block runs that the model fits (fits, onepulse), the whole-deck closed run and the deck writers, benches/loop/ and benches/model/ with the d_cosim tops, and benches/logic/ with the real-number model of the analog and the logic testbench |
| lib/tcl/ | shared bench procs and the measurements: slip and lock, slips against N, relock time, settling, one-pulse response, period split, code settling, band rule, model parameter fits |
| model/ | Verilog-A phase model of the ring, compiled by OpenVAF (`make model`) |
| scripts/ | build scripts (kit cells for OSDI, logic image, model and its logic library), the logic's tables from the ring's fits, the plot, the ring's mismatch run and the open-item list |
| signoff/ | sign-off configuration, the locked limits and the open-item list (signoff/pending) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes, and doc/plots/ with the lock transient and its data |

## 6 Open items

Every row of the specification that is not met or not built yet, and every part not built yet, stands in signoff/pending with its reason. CI prints that list at the end of every run.

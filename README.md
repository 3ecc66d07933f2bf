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

Every figure below was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml` on a fresh clone, 2026-12-20). The Source column says where it comes from: the transistor schematic (no layout is extracted), the phase-domain model in ngspice, whose parameters the model bench fits to block runs of the same bench at the same corner, or the logic testbench's real-number model. The table lists the figures with the specification's limit, the project's own limit where the row is its own, and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench | Source |
|--------|-------|--------|----|--------|---------|-------|--------|
| band chosen for 3.0 GHz / 6.0 GHz | | | 3 / 0 | 3 / 0 | 3 / 1 | osc | schematic |
| lowest frequency in the band for 3.0 GHz, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.162 | 1.676 | 2.559 | osc | schematic |
| highest frequency in the band for 6.0 GHz, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 9.118 | 6.304 | 11.456 | osc | schematic |
| least band overlap over both bands, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.391 | 0.422 | 0.353 | osc | schematic |
| ring period split between the reference halves, period_split_pct (%) | 0.05 or less (own row) | 0.05 or less | 0.014 | 0.030 | 0.007 | osc | schematic |
| code settling after a ratio change, code_settle_ns (ns) | 5 or less (own row) | 5 or less | 1.16 | 1.06 | 1.10 | osc | schematic |
| single fine steps over their mean, least / greatest | 0.5 to 1.5 (own rows) | | 0.991 / 1.009 | 0.973 / 1.044 | 0.991 / 1.004 | osc | schematic |
| fine step at 6.0 GHz / 3.0 GHz, fit on rail-driven codes (MHz) | | 2.0 or less at 6.0 GHz | 1.075 / 0.517 | 1.428 / 0.641 | 1.137 / 0.453 | osc | schematic |
| coarse overlap across the banks' carry, C = 20 to 25, band 2 | 0.33334 or more (own row) | | 0.398 | 0.427 | 0.364 | carry | schematic |
| two-sided lock range at N = 12 / 24, nominal devices (MHz) | | 40 or more | 51.9 / 54.4 | not measured | 46.4 / 51.4 | ring | schematic |
| least lock range over five delvtrand seeds, N = 12 / 24 (MHz) | | | 44.8 / 44.7 | not measured | 31.5 / 41.8 | ring | schematic |
| fine step over the lock range, worst seed, step_ratio_n12 / n24 | 0.33333 or less | about 0.05 | 0.0116 / 0.0245 | not measured | 0.0144 / 0.0276 | ring | schematic |
| timing sampler's null against zero correction, nominal devices (ps) | | 1 or less | -3.99 | not measured | -1.72 | ring | schematic |
| dropped-pulse decisions of the wrong sign, of eight | | 0 | 4 | not measured | 4 | ring | schematic |
| locked at N = 24 from a 128 degree start | 1 | | 1 | 1 | 1 | loop | schematic |
| settle_ns | | | 8.0 | 8.0 | 8.0 | loop | schematic |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 0.991 | 0.918 | 1.161 | loop | schematic |
| CPU s per ring cycle, cpu_s_per_ring_cycle | | | 2.23 | 2.06 | 3.96 | loop | schematic |
| cold-start calibrations off N f_ref, cal_errors | 0 | | 0 | 0 | 0 | model | model |
| worst relock of 336 ratio changes, relock_ns (ns) | 100 or less | | 92 | 92 | 1 change not held | model | model |
| relock after the N = 12 ramps, relock_drift_ns (ns) | 100 or less | | 1 change not held | 48 changes not held | 3 changes not held | model | model |
| slips over the 1 ms ramps, N = 12 / 24 | 0 / 0 | | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| headroom over the ramp, ramp_headroom (fine steps) | 8 or more (own row) | 8 or more | 928 | 213 | 670 | model | model |
| N = 24 entry after the ramp at N = 12, table_residual (MHz) | 10 or less (own row) | 10 or less | 12.5 | 24.1 | 7.4 | model | model |
| settling after a 1/8-cycle phase step, transistors / model (ns) | | | 3.96 / 4.63 | 4.31 / 4.79 | 3.93 / 4.52 | agree | schematic and model |
| settle_error_pct (%) | 20 or less | | 16.8 | 11.1 | 15.2 | agree | schematic and model |
| logic testbench failed checks / cases | 0 / 8 or more | | 0 / 30 | | | logic | real-number model |
| logic outputs unknown after reset (reset test in Icarus) | 0 | | 0 | | | logic | real-number model |
| worst relock in the logic testbench (ns) | | 100 | 88 | | | logic | real-number model |

The rows that miss are on the open list with their reasons. The ring bench stopped at ss_hot because its one-pulse analysis found two events with no clean ring crossing between them (doc/notes/onepulse_ss_hot_crossing.md), so its rows have no figure there. In the model, relock holds within 92 ns at tt and ss_hot, but one change at ff_cold (N = 12 to 14 after calibration) is not locked at the end of its 48-cycle interval, and after the ramps the N = 24 entry of the code table is left up to 24 MHz from 6.0 GHz at ss_hot, more than the 10 MHz of the table residual, so all 48 changes to N = 24 after the ramp down do not hold there. The single misses after the ramps at tt (1) and ff_cold (3) are changes that are not locked at the end of their interval, with the entry inside the residual; their cause is not traced yet. No slip occurs in any ramp at any corner. The model's parameters come from block runs of the model bench itself at the same corner: the ring's free-running frequency at five codes a band and three temperatures, the code lag through the kit drivers, the period split, and the pull from the one-pulse response at the 6.0 GHz codes (datasheet section 9.2 lists them). The logic testbench's real-number model takes its tables, lag, split and pull from the same fits.

The loop bench runs the whole logic in d_cosim, started from the logic's preset start (datasheet section 5.1) with injection on from reset, and the logic declares lock on the 15th reference edge after reset release, about 56 ns after the first pulse. The bench still presets the band whose middle code runs nearest 3.8 GHz (band 2 at tt, 0 at ss_hot, 3 at ff_cold), not the band that calibration would choose for N = 24, because that rule needs both ends of all four bands, eight free runs that the bench does not make. The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies; the reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

The logic testbench runs 30 cases: nine checks of the model alone, cold starts at every ratio from both code ends at the typical, slow-hot and fast-cold fits, calibrations that cannot succeed (a dead ring and a target outside every band), refused requests, all 42 ratio changes, relock after a full ramp and from an entry 35 MHz off, a ring slipping beyond the lock range, div_i jittering on the sampling edge, rollover both ways, the 1 ms ramps from -20 to 110 °C and back at N = 12 and 24 (no slip, no lock drop), reset mid-run, bypass, power-down with park, and the preset start. The entry 35 MHz off relocks through the offset check, outside the 100 ns of an ordinary ratio change. The ramps run at the typical fit only.

### 2.1 Run time

The table lists the CPU minutes of each bench at each corner in the same CI run, against the budgets of architecture Table 4 (carry is not in the table).

| Bench | tt | ss_hot | ff_cold | Budget |
|-------|----|--------|---------|--------|
| osc | 15.8 | 15.0 | 17.3 | 8 |
| carry | 1.1 | 1.0 | 1.3 | |
| ring | 20.1 | about 10, stopped | 31.2 | 6 |
| loop (search + run before the first pulse + closed loop) | 16.2 | 16.5 | 27.9 | 12 |
| model (block fits included) | 12.8 | 12.5 | 15.8 | 7 |
| agree | 12.6 | 13.5 | 15.6 | 6 |
| logic (no corners) | 7.3 | | | 1 |

The CI run ended SIGNOFF FAIL on one point: the ring bench stopped at ss_hot, and its two rows, which then had no figure, were not yet on the open list. They are now, and nothing that the benches run has changed since, so every failing row of that run is on the list and no row on the list passed. The whole CI run took 50 minutes of wall time on 8 cores and about 275 CPU minutes, over the 200 of architecture Table 4: about 3 for the unit tests and builds, 263 for the spec check (osc 48, carry 3, ring about 61, loop 61, model 41, agree 42, logic 7) and 9 for the two planted faults (coarse_msb_weight reruns carry at every corner in 2.8, logic_lock_ignores_pol reruns the logic testbench in 6.2). The ring figure at ss_hot is an estimate from the bench's wall time, because the bench stopped there before printing its CPU. On a two-core machine the same run would need more than CI's two hours, so the total is on the open list with every bench that misses its own figure. The circuit fault that moves a model row (tests/faults/inj_switch_half.patch) is written and was run once outside CI, where it failed relock and relock_drift at tt (doc/notes/fault_inj_switch_half.md); as a [[fault]] entry it would rerun the model bench at three corners for about 41 CPU minutes more.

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
| Icarus Verilog 13 | the logic in d_cosim in the loop and agree benches, and the reset test |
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
| benches/ | command benches (osc, carry, ring, loop, model and agree in one script, logic), benches/lib/ with the block runs that the model fits (fits, onepulse), the transistor phase step and the deck writers, benches/loop/ and benches/model/ with the d_cosim tops, and benches/logic/ with the real-number model of the analog and the logic testbench |
| lib/tcl/ | shared bench procs and the measurements: slip and lock, slips against N, relock time, settling, one-pulse response, period split, code settling, band rule, model parameter fits |
| model/ | Verilog-A phase model of the ring, compiled by OpenVAF (`make model`) |
| scripts/ | build scripts (kit cells for OSDI, logic image, model and its logic library), the logic's tables from the ring's fits, the plot, the ring's mismatch run and the open-item list |
| signoff/ | sign-off configuration, the locked limits and the open-item list (signoff/pending) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes, and doc/plots/ with the lock transient and its data |

## 6 Open items

Every row of the specification that is not met or not built yet, and every part not built yet, stands in signoff/pending with its reason. CI prints that list at the end of every run.

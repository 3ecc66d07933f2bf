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

Every figure below was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml` on a fresh clone of commit 2aafbff, 2026-12-22). The Source column says where it comes from: the transistor schematic (no layout is extracted), the phase-domain model in ngspice, whose parameters the model bench fits to block runs of the same bench at the same corner, or the logic testbench's real-number model. The table lists the figures with the specification's limit, the project's own limit where the row is its own, and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench | Source |
|--------|-------|--------|----|--------|---------|-------|--------|
| band chosen for 3.0 GHz / 6.0 GHz | | | 3 / 0 | 3 / 0 | 3 / 2 | osc | schematic |
| lowest frequency in the band for 3.0 GHz, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.162 | 1.676 | 2.559 | osc | schematic |
| highest frequency in the band for 6.0 GHz, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 9.118 | 6.304 | 10.317 | osc | schematic |
| least band overlap over both bands, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.391 | 0.422 | 0.353 | osc | schematic |
| ring period split between the reference halves, period_split_pct (%) | 0.05 or less (own row) | 0.05 or less | 0.016 | 0.038 | 0.007 | osc | schematic |
| code settling after a ratio change, code_settle_ns (ns) | 5 or less (own row) | 5 or less | 1.19 | 1.00 | 1.15 | osc | schematic |
| single fine steps over their mean, least / greatest | 0.5 to 1.5 (own rows) | | 0.991 / 1.019 | 0.958 / 1.048 | 0.995 / 1.005 | osc | schematic |
| fine step at 6.0 GHz / 3.0 GHz, fit on rail-driven codes (MHz) | | 2.0 or less at 6.0 GHz | 1.075 / 0.517 | 1.429 / 0.640 | 1.407 / 0.453 | osc | schematic |
| coarse overlap across the banks' carry, C = 20 to 25, band 2 | 0.33334 or more (own row) | | 0.398 | 0.427 | 0.364 | carry | schematic |
| two-sided lock range at N = 12 / 24, nominal devices (MHz) | | 40 or more | 52.3 / 55.5 | 60.0 / 66.6 | 47.1 / 56.8 | ring | schematic |
| least lock range over five delvtrand seeds, N = 12 / 24 (MHz) | | | 45.9 / 46.8 | 56.6 / 63.9 | 43.2 / 53.5 | ring | schematic |
| fine step over the lock range, worst seed, step_ratio_n12 / n24 | 0.33333 or less | about 0.05 | 0.0113 / 0.0233 | 0.0115 / 0.0222 | 0.0105 / 0.0264 | ring | schematic |
| lock range's middle from N f_ref at N = 24, centre_offset_n24_mhz (MHz) | | | +1.86 | +8.33 | +4.85 | ring | schematic |
| timing sampler's untrimmed null on the ring deck, worst of both lock points and ratios, sampler_null_ring_ps (ps) | | | +0.67 | +10.99 | -6.83 | ring | schematic |
| trim step, mean of both ratios, trim_step_ps (ps a code) | | 0.5 or less | 0.407 | 0.402 | 0.432 | ring | schematic |
| null after the trim that centring picks, worst, sampler_null_ps (ps) | 1 or less (own row) | | 0.50 | 0.50 | 0.30 | ring | schematic |
| dropped-pulse decisions of the wrong sign with the chosen trims, of eight, decision_errors | 0 (own row) | | 0 | 0 | 0 | ring | schematic |
| bb_pol changes with the trim stepped through 64, 0, 127 and 64 at each lock point, pol_changes | 0 (own row pol_hold) | | 0 | 0 | 0 | ring | schematic |
| least distance from a lock point's centre to the nearer bb_pol flip, codes 0, 64 and 127, pol_margin_ps (ps) | | | 38.37 | 34.64 | 36.65 | ring | schematic |
| trim search's end codes reading the wrong sign, of eight, trim_end_errors | | | 0 | 0 | 0 | ring | schematic |
| band for N = 24: loop bench / model bench's calibration (cal_band_n24) | | | 0 / 0 | 0 / 0 | 2 / 2 | loop, model | schematic, model |
| locked at N = 24 from preset codes, first pulse -0.18 / -0.18 / -0.19 cycle from the lock point, locked | 1 | | 1 | 1 | 1 | loop | schematic |
| settling from the first pulse, settle_ns, transistors / model (ns) | | | 7.13 / 7.85 | 7.85 / 8.05 | 7.62 / 7.79 | loop | schematic and model |
| model against transistors, settle_error_pct (%) | 20 or less | | 10.0 | 2.6 | 2.3 | loop | schematic and model |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 1.34 | 0.92 | 1.42 | loop | schematic |
| CPU s per ring cycle of the closed loop, cpu_s_per_ring_cycle | | | 3.10 | 2.96 | 3.27 | loop | schematic |
| cold-start calibrations off N f_ref, cal_errors | 0 | | 0 | 0 | 0 | model | model |
| worst relock of 1,008 ratio changes at 24 arrival phases, relock_ns (ns) | 100 or less | | 88 | 84 | 64 | model | model |
| relock of 2,016 changes after the N = 12 ramps, relock_drift_ns (ns) | 100 or less | | 80 | 76 | 76 | model | model |
| slips over the 1 ms ramps, N = 12 / 24 | 0 / 0 | | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| headroom over the ramp, ramp_headroom (fine steps) | 8 or more (own row) | 8 or more | 931 | 213 | 671 | model | model |
| N = 24 entry after the ramp at N = 12, table_residual (MHz) | 10 or less (own row) | 10 or less | 5.6 | 10.4 | 7.1 | model | model |
| calibrated entries from their lock range's centre, worst, centre_error_mhz (MHz) | 1.3 or less (own row) | | 0.52 | 0.98 | 0.53 | model | model |
| least stored trim from either end of 0 to 127, trim_margin_codes | | | 53 | 55 | 34 | model | model |
| sampler's untrimmed null fitted at N = 24, lock points a / b, fit_null_a_ps / fit_null_b_ps (ps) | | | -1.73 / -1.74 | +9.51 / +9.51 | -5.92 / -5.92 | model | schematic |
| bb_pol flips fitted at N = 24 and code 64 from lock points a / b, fit_pol_up_ps / fit_pol_down_ps (ps) | | | -43.85 / -43.90 | -42.23 / -42.05 | -43.06 / -43.11 | model | schematic |
| logic testbench failed checks / cases | 0 / 8 or more | | 0 / 34 | | | logic | real-number model |
| logic outputs unknown after reset (reset test in Icarus) | 0 | | 0 | | | logic | real-number model |
| worst relock in the logic testbench (ns) | | 100 | 88 | | | logic | real-number model |

The rows that miss are on the open list with their reasons. Calibration centres each ratio on its lock range and trims the timing sampler onto the centre at both lock points. On transistors the trim that this search picks leaves the null within 0.50 ps of the centre at both ratios and both lock points at every corner with nominal devices, and with F two codes either side of the centre every dropped-pulse decision points the tracker the right way (ring bench, sampler and pulse generator replaying the ring with its load current, doc/notes/sampler_trim.md). With the ring held at each lock point's centre, bb_pol holds while the trim steps through the codes that the trim search drives, 0, 64 and 127, because the stage 2 sampler has a clock that the trim does not move; at least 34.6 ps lie from a lock point's centre to the nearer bb_pol flip (doc/notes/bb_pol_trim.md). In the model every stored entry lies within 0.98 MHz of its lock range's centre, every ratio change relocks within 88 ns at 24 arrival phases, and after the ramps within 80 ns. No slip occurs in any ramp at any corner. At ss_hot the N = 24 entry is left 10.4 MHz from 6.0 GHz after the ramp at N = 12, over the 10 MHz of the table residual. The centring stores each entry at its lock range's middle, 8.6 MHz above N f_ref at ss_hot in the model and 8.33 MHz at N = 24 on the ring bench, which leaves the shadow update about 1.4 MHz, and five attempts are recorded (doc/notes/table_residual.md, doc/notes/centring_pol_clock.md). The model's parameters come from block runs of the model bench itself at the same corner: the ring's free-running frequency at five codes a band and three temperatures, the code lag through the kit drivers, the period split, the pull from the one-pulse response at the 6.0 GHz codes, and the sampler's untrimmed nulls, trim step and bb_pol's flips at three trim codes from a trim scan of the same response's free cycle (datasheet section 9.2 lists them). N = 24's nulls stand for N = 12, which the ring bench reads 0.4 to 1.8 ps apart, so the model's stored N = 12 trims move by up to 4.5 codes (open list, model-null-n12). The model's per-cycle ring jitter is a stated 100 fs until the jitter bench exists. The logic testbench's real-number model takes its tables, lag, split and pull from the same fits.

The loop bench makes one whole-deck transient a corner. It runs the whole logic in d_cosim, started from the logic's preset start (datasheet section 5.1) in the band that the datasheet's band rule picks for N = 24 from band ends it measures at the corner's temperature, the band that the logic's calibration picks at every corner (doc/notes/band_rule_margin.md), at codes it moves until the free-running ring lies within one fine step of 6.0 GHz. The logic drives the sampler trim from preset trims that the same trim scan gives at the run's codes (71 at tt). The first pulse is placed -0.17 ring cycle from the lock point that the one-pulse response gives at the run's codes, allowing for the sampler clock's offset from the pulse centre, and met -0.183, -0.178 and -0.186 cycle in this run (doc/notes/loop_start_after_trim.md). It runs 12 reference cycles after the first pulse, which the lock measurement, settling and power need; the logic's lock window then holds 6 or 7 of the 8 good cycles it needs, and the logic declares lock on the 15th reference edge, after the run (the model bench and the logic testbench show the lock declared). The model runs from the transistors' error at the first pulse, with the ring at the frequency measured at the codes and the pull fitted to the one-pulse response there, and settle_error_pct compares the two settling times (datasheet section 9.5, doc/notes/loop_bench_merged.md). The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies; the reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

The logic testbench runs 34 cases: nine checks of the model alone, cold starts with centring at every ratio from both code ends at the typical, slow-hot and fast-cold fits with sampler nulls of -11, 0 and +5 ps at one lock point and the opposite comparator part at the other, calibrations that cannot succeed (a dead ring, a target outside every band and a trim out of range), a slip onto the other lock point during the trim scan, the 1 ms ramp during calibration, a relock that arrives between stage 2's crossing and the unstable point, refused requests, all 42 ratio changes, relock after a full ramp and from an entry 35 MHz off, a ring slipping beyond the lock range, div_i jittering on the sampling edge, rollover both ways, the 1 ms ramps from -20 to 110 °C and back at N = 12 and 24 (no slip, no lock drop), reset mid-run, bypass, power-down with park, and the preset start. The entry 35 MHz off relocks through the offset check, outside the 100 ns of an ordinary ratio change. The ramps run at the typical fit only. The testbench is built with Verilator, which has no unknown values, so the check of unknown outputs in reset mid-run cannot fail there; unknown outputs are judged by the reset test in Icarus, which asserts reset at power-up and at three points of a running cycle (doc/notes/logic_bench_cost.md).

### 2.1 Run time

The table lists the CPU minutes of each bench at each corner in the same CI run (cpu_s as each bench prints it), against the budgets of architecture Table 4.

| Bench | tt | ss_hot | ff_cold | Budget |
|-------|----|--------|---------|--------|
| osc | 14.8 | 14.2 | 18.6 | 11 |
| carry | 1.1 | 1.0 | 1.2 | 1 |
| ring | 65.5 | 35.1 | 150.4 | 11 |
| loop (band ends, codes, pull, run before the first pulse, closed loop, model) | 24.7 | 23.6 | 29.5 | 14 |
| model (block fits included) | 22.8 | 20.5 | 32.0 | 10 |
| logic (no corners) | 1.6 | | | 1 |

The CI run ended SIGNOFF OPEN, with every failing row on the open list. It took 99 minutes of wall time on 8 cores and 467 CPU minutes (user 27,782 s and system 260 s of .ci/run), far over the 200 of architecture Table 4, with nothing else running on the machine. The spec check took about 457 (osc 48, carry 3, ring 251, loop 78, model 75, logic 2), and the rest went to the unit tests, the builds and the two planted faults (coarse_msb_weight reruns carry at every corner, logic_lock_ignores_pol reruns the logic testbench, 122 s together). The ring bench is the cost: at tt and ff_cold a deck stops on its step, so its whole sequence runs again at half the step (1.65 and 1.0 ps), and the bb_pol check (the flips on the replay and the ring deck with the trim stepped) takes 27 to 40% of it; at ff_cold it ran 95 minutes of wall time, over the 75 that its time-out allowed before. The null fits take 4 to 14 CPU minutes in each of the model and loop benches (cpu_nulls_s). On a two-core machine the run would take at least 234 minutes, over CI's two hours. The total and every bench over its budget stay on the open list. The spur, switch, jitter, pull and flow benches and two planted faults are still to come, about 60 CPU minutes by architecture Table 4. The circuit fault that moves a model row (tests/faults/inj_switch_half.patch) is written and was run once outside CI, where it failed relock and relock_drift at tt (doc/notes/fault_inj_switch_half.md); as a [[fault]] entry it would rerun the model bench at three corners for about 36 CPU minutes more.

### 2.2 Sampler null over the mismatch seeds

`make ring-mismatch CORNER=c` searches the trim for each of the five delvtrand seeds at both ratios and both lock points on the sampler deck, with the seed's own cells, and prints the null after the trim less the centre of the seed's lock range (doc/notes/ring_mismatch_trim.md). The table lists the run at tt (`make ring-mismatch CORNER=tt DECKS=1`, 2026-12-21, schematic, commit 852f0ad, whose replay did not yet carry the load current). A residual over 0.8 ps is read to 0.4 ps.

| Devices | N | Code a / b | Residual a / b (ps) |
|---------|---|------------|---------------------|
| nominal | 12 | 71 / 71 | +0.10 / +0.10 |
| nominal | 24 | 66 / 66 | +0.10 / +0.10 |
| seed 1 | 12 | none / none | no trim / no trim |
| seed 1 | 24 | 78 / 62 | +1.00 / +0.50 |
| seed 2 | 12 | none / none | no trim / no trim |
| seed 2 | 24 | 76 / 63 | +0.10 / +1.00 |
| seed 3 | 12 | 75 / 66 | +0.30 / +1.80 |
| seed 3 | 24 | 68 / 64 | +0.10 / +0.50 |
| seed 4 | 12 | none / none | no trim / no trim |
| seed 4 | 24 | 69 / 65 | +0.99 / +0.30 |
| seed 5 | 12 | 87 / 68 | +1.40 / +0.10 |
| seed 5 | 24 | none / none | no trim / no trim |

At tt, 8 of the 20 seeded lock points lie within 1 ps after the trim, 4 lie beyond it (worst +1.80 ps, seed 3, N = 12) and 8 have no trim. Seeds 1, 2 and 4 at N = 12 read fast again two to four codes above a code that read slow at the centre, and the first search deck of seed 5 at N = 24 spread its sampler clocks over 0.44 ps against the scan's 0.3 ps. These seeds need codes 8 to 40 apart at their two lock points, and the search decks switch the trim between them before nearly every dropped edge, which the tile never does; this is the suspected cause and is not yet checked. The least margin to either end of the trim is 40 codes. ss_hot and ff_cold were started with the load current in the replay on the revision of the CI run; their figures are in the note when the runs end, and the seeded half of the 1 ps row stays on the open list (sampler-null).

## 3 Getting started

A fresh machine needs the tools listed in section 4. Two commands run the project:

| Command      | What it runs |
|--------------|--------------|
| `make lock`  | the main job: the closed loop on transistors at the typical corner (bench loop) |
| `make check` | the tests that CI runs: unit tests, the whole sign-off and the list of open items |

`make bench BENCH=osc CORNER=ss_hot` runs one bench at one corner. `make signoff` runs the sign-off alone. Two longer runs sit outside CI: `make ring-mismatch CORNER=tt` searches the sampler trim over the five delvtrand seeds (section 2.2), and `make plots RUN=... LABEL=...` draws the datasheet's lock transient from an agree run's folder.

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

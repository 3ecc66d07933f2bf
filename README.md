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

Every figure below was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml` on a fresh clone of commit e57b7b3, 2026-12-21). The Source column says where it comes from: the transistor schematic (no layout is extracted), the phase-domain model in ngspice, whose parameters the model bench fits to block runs of the same bench at the same corner, or the logic testbench's real-number model. The table lists the figures with the specification's limit, the project's own limit where the row is its own, and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench | Source |
|--------|-------|--------|----|--------|---------|-------|--------|
| band chosen for 3.0 GHz / 6.0 GHz | | | 3 / 0 | 3 / 0 | 3 / 2 | osc | schematic |
| lowest frequency in the band for 3.0 GHz, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.162 | 1.676 | 2.559 | osc | schematic |
| highest frequency in the band for 6.0 GHz, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 9.118 | 6.304 | 10.317 | osc | schematic |
| least band overlap over both bands, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.390 | 0.422 | 0.353 | osc | schematic |
| ring period split between the reference halves, period_split_pct (%) | 0.05 or less (own row) | 0.05 or less | 0.014 | 0.029 | 0.008 | osc | schematic |
| code settling after a ratio change, code_settle_ns (ns) | 5 or less (own row) | 5 or less | 1.19 | 1.00 | 1.15 | osc | schematic |
| single fine steps over their mean, least / greatest | 0.5 to 1.5 (own rows) | | 0.990 / 1.019 | 0.957 / 1.048 | 0.995 / 1.005 | osc | schematic |
| fine step at 6.0 GHz / 3.0 GHz, fit on rail-driven codes (MHz) | | 2.0 or less at 6.0 GHz | 1.075 / 0.517 | 1.429 / 0.640 | 1.407 / 0.453 | osc | schematic |
| coarse overlap across the banks' carry, C = 20 to 25, band 2 | 0.33334 or more (own row) | | 0.398 | 0.427 | 0.364 | carry | schematic |
| two-sided lock range at N = 12 / 24, nominal devices (MHz) | | 40 or more | 52.5 / 55.3 | 60.0 / 67.0 | 47.1 / 56.8 | ring | schematic |
| least lock range over five delvtrand seeds, N = 12 / 24 (MHz) | | | 49.7 / 48.4 | 57.1 / 64.7 | 42.0 / 52.1 | ring | schematic |
| fine step over the lock range, worst seed, step_ratio_n12 / n24 | 0.33333 or less | about 0.05 | 0.0105 / 0.0225 | 0.0113 / 0.0219 | 0.0108 / 0.0272 | ring | schematic |
| timing sampler's untrimmed null on the ring deck, worst of both lock points and ratios, sampler_null_ring_ps (ps) | | | -0.90 | +11.63 | -7.69 | ring | schematic |
| trim step, mean of both ratios, trim_step_ps (ps a code) | | 0.5 or less | 0.398 | 0.402 | 0.432 | ring | schematic |
| null after the trim that centring picks, worst, sampler_null_ps (ps) | 1 or less (own row) | | 0.50 | 0.50 | 0.50 | ring | schematic |
| dropped-pulse decisions of the wrong sign with the chosen trims, of eight, decision_errors | 0 (own row) | | 0 | 0 | 0 | ring | schematic |
| band for N = 24: loop bench / model bench's calibration (cal_band_n24) | | | 0 / 0 | 0 / 0 | 2 / 2 | loop, model | schematic, model |
| locked at N = 24 from preset codes, first pulse -0.18 / -0.18 / -0.18 cycle from the lock point, locked | 1 | | 1 | 1 | 1 | loop | schematic |
| settling from the first pulse, settle_ns, transistors / model (ns) | | | 7.17 / 7.84 | 7.78 / 8.02 | 7.66 / 7.56 | loop | schematic and model |
| model against transistors, settle_error_pct (%) | 20 or less | | 9.4 | 3.1 | 1.3 | loop | schematic and model |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 1.34 | 0.92 | 1.42 | loop | schematic |
| CPU s per ring cycle of the closed loop, cpu_s_per_ring_cycle | | | 3.76 | 3.51 | 3.63 | loop | schematic |
| cold-start calibrations off N f_ref, cal_errors | 0 | | 0 | 0 | 0 | model | model |
| worst relock of 1,008 ratio changes at 24 arrival phases, relock_ns (ns) | 100 or less | | 84 | 80 | 84 | model | model |
| relock of 2,016 changes after the N = 12 ramps, relock_drift_ns (ns) | 100 or less | | 92 | 84 | 88 | model | model |
| slips over the 1 ms ramps, N = 12 / 24 | 0 / 0 | | 0 / 0 | 0 / 0 | 0 / 0 | model | model |
| headroom over the ramp, ramp_headroom (fine steps) | 8 or more (own row) | 8 or more | 931 | 213 | 671 | model | model |
| N = 24 entry after the ramp at N = 12, table_residual (MHz) | 10 or less (own row) | 10 or less | 4.6 | 11.2 | 8.3 | model | model |
| calibrated entries from their lock range's centre, worst, centre_error_mhz (MHz) | 1.3 or less (own row) | | 0.58 | 1.19 | 1.11 | model | model |
| least stored trim from either end of 0 to 127, trim_margin_codes | | | 54 | 55 | 33 | model | model |
| sampler's untrimmed null fitted at N = 24, lock points a / b, fit_null_a_ps / fit_null_b_ps (ps) | | | -0.95 / -0.95 | +10.30 / +10.30 | -5.91 / -5.91 | model | schematic |
| logic testbench failed checks / cases | 0 / 8 or more | | 0 / 34 | | | logic | real-number model |
| logic outputs unknown after reset (reset test in Icarus) | 0 | | 0 | | | logic | real-number model |
| worst relock in the logic testbench (ns) | | 100 | 80 | | | logic | real-number model |

The rows that miss are on the open list with their reasons. Calibration centres each ratio on its lock range and trims the timing sampler onto the centre at both lock points. On transistors the trim that this search picks leaves the null within 0.50 ps of the centre at both ratios and both lock points at every corner with nominal devices, and with F two codes either side of the centre every dropped-pulse decision points the tracker the right way (ring bench, sampler and pulse generator replaying the ring with its load current, doc/notes/sampler_trim.md). In the model every stored entry lies within 1.19 MHz of its lock range's centre, every ratio change relocks within 84 ns at 24 arrival phases, and after the ramps within 92 ns. No slip occurs in any ramp at any corner. At ss_hot the N = 24 entry is left 11.2 MHz from 6.0 GHz after the ramp at N = 12, over the 10 MHz of the table residual. The centring stores each entry at its lock range's middle, 8.4 to 9.7 MHz above N f_ref at ss_hot, which leaves the shadow update about 1.4 MHz, and five attempts are recorded (doc/notes/table_residual.md). The model's parameters come from block runs of the model bench itself at the same corner: the ring's free-running frequency at five codes a band and three temperatures, the code lag through the kit drivers, the period split, the pull from the one-pulse response at the 6.0 GHz codes, and the sampler's untrimmed nulls, trim step and bb_pol's flips at three trim codes from a trim scan of the same response's free cycle (datasheet section 9.2 lists them). N = 24's nulls stand for N = 12, which the ring bench reads 0.4 to 1.8 ps apart, so the model's stored N = 12 trims move by up to 4.5 codes (open list, model-null-n12). The model's per-cycle ring jitter is a stated 100 fs until the jitter bench exists. The logic testbench's real-number model takes its tables, lag, split and pull from the same fits.

The loop bench makes one whole-deck transient a corner. It runs the whole logic in d_cosim, started from the logic's preset start (datasheet section 5.1) in the band that the datasheet's band rule picks for N = 24 from band ends it measures at the corner's temperature, the band that the logic's calibration picks at every corner (doc/notes/band_rule_margin.md), at codes it moves until the free-running ring lies within one fine step of 6.0 GHz. The logic drives the sampler trim from preset trims that the same trim scan gives at the run's codes (69 at tt). The first pulse is placed -0.17 ring cycle from the lock point that the one-pulse response gives at the run's codes, allowing for the sampler clock's offset from the pulse centre, and met -0.183, -0.179 and -0.179 cycle in this run (doc/notes/loop_start_after_trim.md). It runs 12 reference cycles after the first pulse, which the lock measurement, settling and power need; the logic's lock window then holds 6 or 7 of the 8 good cycles it needs, and the logic declares lock on the 15th reference edge, after the run (the model bench and the logic testbench show the lock declared). The model runs from the transistors' error at the first pulse, with the ring at the frequency measured at the codes and the pull fitted to the one-pulse response there, and settle_error_pct compares the two settling times (datasheet section 9.5, doc/notes/loop_bench_merged.md). The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies; the reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

The logic testbench runs 34 cases: nine checks of the model alone, cold starts with centring at every ratio from both code ends at the typical, slow-hot and fast-cold fits with sampler nulls of -11, 0 and +5 ps at one lock point and the opposite comparator part at the other, calibrations that cannot succeed (a dead ring, a target outside every band and a trim out of range), a slip onto the other lock point during the trim scan, the 1 ms ramp during calibration, a relock that arrives between stage 2's crossing and the unstable point, refused requests, all 42 ratio changes, relock after a full ramp and from an entry 35 MHz off, a ring slipping beyond the lock range, div_i jittering on the sampling edge, rollover both ways, the 1 ms ramps from -20 to 110 °C and back at N = 12 and 24 (no slip, no lock drop), reset mid-run, bypass, power-down with park, and the preset start. The entry 35 MHz off relocks through the offset check, outside the 100 ns of an ordinary ratio change. The ramps run at the typical fit only. The testbench is built with Verilator, which has no unknown values, so the check of unknown outputs in reset mid-run cannot fail there; unknown outputs are judged by the reset test in Icarus, which asserts reset at power-up and at three points of a running cycle (doc/notes/logic_bench_cost.md).

### 2.1 Run time

The table lists the CPU minutes of each bench at each corner in the same CI run (cpu_s as each bench prints it), against the budgets of architecture Table 4.

| Bench | tt | ss_hot | ff_cold | Budget |
|-------|----|--------|---------|--------|
| osc | 18.4 | 17.7 | 20.2 | 11 |
| carry | 1.3 | 1.2 | 1.5 | 1 |
| ring | 26.4 | 25.3 | 49.4 | 11 |
| loop (band ends, codes, pull, run before the first pulse, closed loop, model) | 26.8 | 25.0 | 34.9 | 14 |
| model (block fits included) | 21.6 | 21.2 | 27.8 | 10 |
| logic (no corners) | 2.0 | | | 1 |

The CI run ended SIGNOFF OPEN, with every failing row on the open list. It took 72 minutes of wall time on 8 cores and 331 CPU minutes (user 19,606 s and system 267 s of .ci/run), far over the 200 of architecture Table 4, with a single loop bench run and, for its first half hour, a make ring-mismatch run beside it, which slows every job that shares a core. The spec check took about 321 (osc 56, carry 4, ring 101, loop 87, model 71, logic 2), and the rest went to the unit tests, the builds and the two planted faults (coarse_msb_weight reruns carry at every corner, logic_lock_ignores_pol reruns the logic testbench). The CI run of c1c0a7e before the loop bench's start fix took 291 CPU minutes beside two make ring-mismatch runs. The trim scans take about a quarter of the ring bench, and at ff_cold, where the replay decks run at half the step, over a third; the null fits take 2 to 7 CPU minutes in each of the model and loop benches (cpu_trim_s and cpu_nulls_s). On a two-core machine the run would take at least 166 minutes, over CI's two hours. The total and every bench over its budget stay on the open list. The spur, switch, jitter, pull and flow benches and two planted faults are still to come, about 60 CPU minutes by architecture Table 4. The circuit fault that moves a model row (tests/faults/inj_switch_half.patch) is written and was run once outside CI, where it failed relock and relock_drift at tt (doc/notes/fault_inj_switch_half.md); as a [[fault]] entry it would rerun the model bench at three corners for about 36 CPU minutes more.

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

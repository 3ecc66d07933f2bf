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

The circuit figures below come from the transistor schematic (no layout is extracted). The logic figures come from the logic testbench, which closes the loops of rtl/ around a real-number model of the analog in Icarus, with the first ring's schematic figures typed in as its fits. The phase-domain model in ngspice (bench model) runs from the typed first-ring figures until the block fits are joined, and its figures at tt are in section 9 of the datasheet. Every figure was printed by the sign-off run of CI on this design (`signoff run signoff/tileclock.toml`, benches osc, carry, loop and logic, 2026-12-20), and a second CI run on the final commit printed the same figures. The table lists the figures with the specification's limit, the project's own limit where the row is its own, and the plan's budget.

| Figure | Limit | Budget | tt | ss_hot | ff_cold | Bench | Source |
|--------|-------|--------|----|--------|---------|-------|--------|
| band chosen for 3.0 GHz / 6.0 GHz | | | 3 / 0 | 3 / 0 | 3 / 1 | osc | schematic |
| lowest frequency in the band for 3.0 GHz, fmin_ghz (GHz) | 3.0 or less | 2.85 or less | 2.162 | 1.676 | 2.559 | osc | schematic |
| highest frequency in the band for 6.0 GHz, fmax_ghz (GHz) | 6.0 or more | 6.3 or more | 9.118 | 6.304 | 11.456 | osc | schematic |
| least band overlap over both bands, overlap_min | 0.33334 or more | 0.36 to 0.45 | 0.391 | 0.422 | 0.353 | osc | schematic |
| spare beyond the band rule's margin, 6.0 GHz low / high (%) | | | 25.7 / 26.2 | 39.3 / 4.6 | 36.3 / 58.6 | osc | schematic |
| spare beyond the band rule's margin, 3.0 GHz low / high (%) | | | 13.9 / 73.0 | 27.6 / 39.7 | 13.9 / 146.6 | osc | schematic |
| ring period split between the reference halves, period_split_pct (%) | 0.05 or less (own row) | 0.05 or less | 0.014 | 0.030 | 0.007 | osc | schematic |
| code settling after a ratio change, code_settle_ns (ns) | 5 or less (own row) | 5 or less | 1.16 | 1.06 | 1.10 | osc | schematic |
| single fine steps over their mean, least / greatest | 0.5 to 1.5 (own rows) | | 0.971 / 1.035 | 0.938 / 1.040 | 0.941 / 1.051 | osc | schematic |
| fine step at 6.0 GHz, fit on rail-driven codes (MHz) | | 2.0 or less | 1.075 | 1.428 | 1.137 | osc | schematic |
| fine step at 3.0 GHz, fit on rail-driven codes (MHz) | | | 0.517 | 0.641 | 0.453 | osc | schematic |
| codes C / F at 6.0 GHz | | | 16 / 85 | 1 / 96 | 20 / 102 | osc | schematic |
| codes C / F at 3.0 GHz | | | 26 / 79 | 12 / 46 | 36 / 116 | osc | schematic |
| coarse overlap across the banks' carry, C = 20 to 25, band 2 | 0.33334 or more (own row) | | 0.398 | 0.427 | 0.364 | carry | schematic |
| locked at N = 24 from a 128 degree start | 1 | | 1 | 1 | 1 | loop | schematic |
| settle_ns | | | 8.0 | 8.0 | 8.0 | loop | schematic |
| settled phase error (degrees, second lock point) | | | 177.7 | -176.0 | -179.0 | loop | schematic |
| power at 6.0 GHz in lock, power_mw (mW) | 8 or less (tt) | | 0.991 | 0.918 | 1.161 | loop | schematic |
| CPU s per ring cycle, cpu_s_per_ring_cycle | | | 2.10 | 1.95 | 3.54 | loop | schematic |
| logic testbench failed checks / cases | 0 / 8 or more | | 0 / 29 | | | logic | real-number model |
| logic outputs unknown after reset (Icarus) | 0 | | 0 | | | logic | real-number model |
| worst relock in the logic testbench (ns) | | 100 | 92 | | | logic | real-number model |

Every row that CI judges is met at every corner. The loop bench runs the whole logic in d_cosim, started from the logic's preset start (datasheet section 5.1) with injection on from reset. The logic stays in retune while its lock window fills, and declares lock on the 15th reference edge after reset release, about 56 ns after the first pulse, when it enters locked and starts tracking. The closed loop runs 14 reference cycles so that this edge falls inside it. The bench still presets the band whose middle code runs nearest 3.8 GHz (band 2 at tt, 0 at ss_hot, 3 at ff_cold), not the band that calibration would choose for N = 24, because that rule needs both ends of all four bands, eight free runs that the bench does not make. The fine-step fits run on rail-driven code lines for cost, and the spread and settling figures come from single-step walks through the kit INVx2 drivers. At the codes that the fit puts on 6.0 GHz those walks read 6.08, 6.01 and 6.12 GHz, a difference that holds both the varactors' channel charge on the driven lines and the sweep's coarser time step (35 points a cycle against 50), and that calibration absorbs. The power figure covers every analog block, out_buf and the spine load on the vdd and vdd_out supplies. The reference's kit buffer, the kit cells after the d_cosim bridges and the logic are on a separate supply and are left out.

The logic testbench runs 30 cases: nine checks of the model alone, cold starts at every ratio from both code ends at the typical, slow-hot and fast-cold fits, calibrations that cannot succeed (a dead ring and a target outside every band), refused requests, all 42 ratio changes, relock after a full ramp and from an entry 35 MHz off, a ring slipping 40 MHz off, div_i jittering on the sampling edge, rollover both ways, the 1 ms ramps from -20 to 110 °C and back at N = 12 and 24 (no slip, no lock drop), reset mid-run, bypass, power-down with park, and the preset start (lock and tracking without calibration, requests refused, a lost lock that calibrates). The entry 35 MHz off relocks through the offset check, in 216 ns, outside the 100 ns of an ordinary ratio change. The ramps run at the typical fit only. A whole calibration of the seven entries takes 58 to 61 µs of simulated time.

### 2.1 Run time

The table lists the CPU time of each bench at each corner in the same CI run, against the budgets of architecture Table 4 (osc 8, loop 12 and logic 1 CPU minutes a corner; carry is not in the table).

| Bench | tt | ss_hot | ff_cold | Budget |
|-------|----|--------|---------|--------|
| osc (CPU min) | 15.1 | 14.2 | 19.1 | 8 |
| carry (CPU min) | 0.9 | 1.0 | 1.2 | |
| loop (CPU min, search + run before the first pulse + closed loop) | 14.4 | 14.7 | 23.5 | 12 |
| logic (CPU min, no corners) | 6.6 | | | 1 |

The whole CI run took 34 minutes of wall time on 8 cores and about 122 CPU minutes, under the 200 of architecture Table 4: 3 for the unit tests and builds, 111 for the spec check (osc 48, carry 3, loop 53, logic 7) and 8 for the two planted faults (coarse_msb_weight reruns carry at every corner in 2.5, logic_lock_ignores_pol reruns the logic testbench in 5.9). The spec check took 26 minutes of wall time, bounded by the loop at ff_cold. The coarse fault sits on the carry bench, which sweeps only the codes around the banks' carry, because on the oscillator bench it would cost about 48 CPU minutes. On a two-core machine the same run needs about 65 to 75 minutes of wall time, inside CI's two hours. The oscillator, loop and logic benches miss their own Table 4 figures, and each miss is listed in signoff/pending.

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
| Icarus Verilog 13 | the logic in d_cosim, its testbench and the reset test |
| Verilator 5 | the logic as a d_cosim library in the model bench (built by ngspice's vlnggen) |
| OpenVAF | the model's Verilog-A ring |
| Yosys with read_slang | synthesis check of the logic (no latch, no multiply driven net) |
| Tcl 8.6 with tcltest | run scripts, benches and tests |

## 5 Repository

The table lists where things are.

| Folder | Contents |
|--------|----------|
| circuits/ | one analog block a file; ring_osc and tileclock_analog are the parents |
| rtl/ | synthesisable SystemVerilog of the logic |
| benches/ | command benches (osc, carry, loop, logic, model), the d_cosim deck fragments, benches/loop/ with the loop's d_cosim top, benches/logic/ with the real-number model of the analog and the logic testbench, and benches/model/ with the model's logic top |
| lib/tcl/ | shared bench procs and the measurements: slip and lock, slips against N, relock time, period split, code settling, band rule, model parameter fits |
| model/ | Verilog-A phase model of the ring, compiled by OpenVAF (`make model`) |
| scripts/ | build scripts (kit cells for OSDI, logic image, model and its logic library, open-item list) |
| signoff/ | sign-off configuration, the locked limits and the open-item list (signoff/pending) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review and design notes |

## 6 Open items

Every row of the specification that is not met or not built yet, and every part not built yet, stands in signoff/pending with its reason. CI prints that list at the end of every run.

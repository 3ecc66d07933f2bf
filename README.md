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

RESULTS_TABLE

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

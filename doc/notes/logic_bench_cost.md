# Cost of the logic bench

The self-checking testbench (tb_logic with the analog model) is now built with Verilator 5.046 (`--timing`) and run as a C++ image, while the reset test (tb_reset) stays in Icarus, where unknown values propagate. The bench builds the image itself on every run, so the fault rerun judges the patched RTL, and the build is counted in the bench's CPU. The C++ build is about two thirds of that CPU and the run about a third. Every case runs in full, with the same lengths, cases and checks as in Icarus.

## 1. CPU and figures

Table 1 compares the bench before and after (`signoff sim signoff/tileclock.toml logic`, no corners, 2026-12-20, CPU from the bench's cpu_s). The first row's runs were made apart, the before with a load average of about 2 on the 8 cores and the after with other runs on the machine. The two runs of each of the next two rows ran at the same time, with a load average of 8 to 11, which inflates every CPU figure, the verilated build most. These three rows are the first verilated version, without the shared steps of section 2. The last rows are the bench as kept. Its two runs alone at a load of about 2 were made one after the other with the first verilated version, which then took 90.2 s, so the 72.2 s of the first row was not seen again.

| Run | Icarus bench (CPU s) | Verilated bench (CPU s) |
|-----|----------------------|-------------------------|
| bench, run apart | 404.8 | 72.2 |
| bench, side by side, load 8 to 11 | 427.5 | 88.7 |
| fault rerun, logic_lock_ignores_pol, side by side, load 8 to 11 | 579.1 | 98.0 |
| bench as kept, alone, load about 2 | | 87.2 |
| bench and fault rerun as kept, at the same time, load 3 to 6 | | 90.2 and 94.9 |

Table 2 lists the figures. The whole transcript of both benches is the same line for line (every case line, note and figure), apart from the CPU line and the folder named in Icarus's $finish line of the reset test, and so is that of the bench as kept. The fault rerun also gives the same transcript in all three, with the same four cases failed for the same reasons (slip_40mhz, entry_35mhz_off, ramp_n24, preset_lock).

| Figure | Before | After | Fault, before | Fault, after |
|--------|--------|-------|---------------|--------------|
| failures | 0 | 0 | 10 | 10 |
| cases | 30 | 30 | 30 | 30 |
| unknown_outputs | 0 | 0 | 0 | 0 |
| relock_worst_ns | 88 | 88 | 64 | 64 |

## 2. Changes for Verilator

Verilator expands every call of a task or function in place. The fit function f_free reads the whole fit table nine times over, so the first build was 26.6 MB of C++, took 428 CPU s to compile at the default -Os, and spent 40 s in Verilator's gate optimisation. Every call of the fit now goes through one function in a package of its own (benches/logic/free_run.sv) that is kept out of line. The repeated cold starts and calibration failures run from one call each in a loop. One bus process makes every register access and checks pslverr, and the start from calibration to lock, the ratio change, the lock check, the request, the waits for cycles and for lock and the start of a slip watch each run in one process of their own, which their tasks hand the step to by an event and wait for. The cases start after a #0, so that every such process is waiting on its event before the first one is raised. Without it a single case run with +case (for debugging) could raise the event at time 0 before its process started and hang. The C++ is now 2.8 MB.

A fork whose branch is disabled by name from its sibling never returns in Verilator 5.046, which hung the bench at the divider check of the model. The eight watchers that were written that way (the first calibration code, the switch during a failed calibration, div_i near the clock edges, the coarse range in rollover, the power-down order, the preset's dropped edges and the model's two divider counts) are now monitors switched on and off by a flag around the same stretch of the case. One expression with casts to int inside a real product stopped Verilator with an internal error ("Unexpected Call"), so the pinned frequency now sums the codes into two ints first.

A verilated $finish prints a line of its own, which the bench leaves out of the transcript. Warnings stay fatal, except ZERODLY (the model's delays are computed at run time) and WIDTH (the bench widens codes into int and real arithmetic).

Verilator is a two-state simulator, so the check for unknown outputs one edge into reset in reset_mid_run cannot fail there, and the ring model's test for unknown codes always passes. Unknown outputs around reset are judged by the reset test in Icarus, which asserts reset at power-up and at three random points of a running cycle and samples every output one edge into reset and after the release.

## 3. Build options tried

Table 3 lists the build options tried for the verilated bench, measured with /usr/bin/time on the same machine at loads between 2 and 11. Pairs that ran back to back are marked.

| Build | C++ | Build (CPU s) | Run (CPU s) | Kept |
|-------|-----|---------------|-------------|------|
| -Os (default), fit expanded at every call | 26.6 MB | 428 | not run | no |
| -Os | 4.1 MB | 107 | 21 | no |
| -O0 | 4.1 MB | 48 | 164 | no |
| -O1 | 4.1 MB | 86 | 22 | no |
| -O1, one bus process and looped cases | 3.2 MB | 64 to 74 | 19 to 23 | yes |
| same, split into files of 3,000 nodes | 3.2 MB | 76 | 23 | no |
| same, Verilator's runtime at -O0 (back to back with the kept build) | 3.2 MB | about 62 | 83 and 86 against 23 | no |
| same, the two files of the case sequence at -O0 and the model modules kept out of line (back to back with the build above) | 3.2 MB | 61 | 39 and 47 against 23 | no |
| start, ratio change and lock check in processes of their own (back to back with the bus process build) | 2.9 MB | 65 against 74 | 25 against 23 | yes |
| request, waits, watch start and pslverr check as well (back to back with the build above) | 2.8 MB | 54 against 59 | 19 against 18 | yes |
| the model checks' waits and measures as well (back to back with the build above) | 2.7 MB | 59 against 58 | hung | no |
| handshakes by a level and wait() in place of events (back to back with the build two rows up) | 2.8 MB | 54 | 35 and 36 against 28 and 30 | no |

Before the shared steps, the case sequence compiled into two coroutines with about 600 suspension points, and these two files took 27 of the 64 build seconds at -O1 (about 480 points now). At -O0 they compile in 11 s, but the whole build gains only about 5 s, because the model's modules kept out of line then compile on their own, and the run loses 16 to 24 s, because the sequence resumes on every reference edge of the ramps. GCC's time report on them shows no pass that dominates. The Verilator runtime is hot (the trigger scheduler), so it stays at -O1.

Every event and every wait() adds a trigger that the verilated model evaluates at each step, so the processes of the shared steps cost run time. The image as kept ran the whole bench in 26.6 CPU s against 19.4 s for the first verilated image, back to back at a load of about 2, which takes back part of the 15 to 20 s that they save in the build. A level handshake costs more again. The model checks' own waits saved nothing in the build and hung at time 0 (before the #0 was added), so they stay as tasks.

## 4. Remaining cost

The bench stays above the 1 CPU minute of architecture Table 4, at 87 to 95 CPU s in the later runs (72 s once), about a fifth of the Icarus bench run beside it. The build of the image as kept takes about 55 CPU s (the two coroutines of the case sequence, 14 s in Verilator's runtime, 8 s in the precompiled headers) and the run about 20 to 27 s, half of which is Verilator's trigger evaluation and scheduling over the 1.4 million reference cycles. Verilating takes 2 s and the reset test in Icarus under 1 s.

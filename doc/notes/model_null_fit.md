# Sampler nulls fitted by the model and loop benches

## 1. Design

The model bench fits the timing sampler's untrimmed null at both lock points and the trim's step at the corner, from the same one-pulse sweep that gives the pull (32 pulses at the 6.0 GHz codes). One free ring cycle of that sweep is replayed into the samplers and pulse_gen alone, through a ring stage's output resistance, by the ring bench's own procs (trimscan::untrimmed, then trimscan::nulls for the step). Three decks run: the coarse null at code 64 (4 ps steps), the fine null (0.8 ps steps) and the nulls at codes 16 and 112 at lock point a (0.8 ps pitch, planned from the fine null with 0.39 ps a code). The fitted nulls are read to 0.8 ps, the step to about 0.01 ps a code. Lock point a is the response's stable zero nearest the pull's lock phase, so each null reaches the model's sampler at the lock point it belongs to. The bench prints the fit on a note line and as fit_null_a_ps, fit_null_b_ps and fit_trim_step_ps.

The fit runs at N = 24 only, and N = 24's nulls stand for N = 12 as well. A second fit at 3.0 GHz would need its own sweep and scan, about 4 CPU minutes a corner on a bench already over its budget. The ring bench's scans (note "Timing sampler trim", Table 3) read the N = 12 nulls 1.6 to 1.8 ps later than N = 24's at tt and ss_hot and 0.4 to 0.8 ps earlier at ff_cold, up to 4.5 trim codes. The model's calibration searches its own trims against these nulls, so the difference moves the stored N = 12 trims and the trim margin by up to that many codes, while the trimmed null still lands on the centre of the lock range. Part of the difference is the replay's own error at N = 12 (the same note, section 4).

## 2. Trim in the loop bench

The loop bench runs the same fit at its own codes and presets the logic's entry with the trims that calibration would store for them. Each lock point's code puts the line through its untrimmed null, with the fitted step, nearest the phase that the ring holds at the centre of the lock range (pulseresp::hold_phase at the centre of the response's lock range, as the ring bench takes it). The code goes to the trim of the polarity that the sweep's pulses within 0.05 cycle of that lock point read on bb_pol (trimfit::lock_pol, trimfit::preset).

The logic drives the sampler's trim pins in the whole deck. The table lists the parts of the path.

| Part | What it does |
|------|--------------|
| tileclock_logic, code_table | PRESET_TRIM_ZERO and PRESET_TRIM_ONE reset the preset entry's trims (default 64) |
| loop_logic | a second output port, trim, after pins_out, and one log line for every trim the logic drives |
| logic_cosim | seven more d_cosim outputs through the code lines' driver cell onto trim6 to trim0 |
| loop deck | the trim lines start at code 64, the reset code, and are read 100 ps before the stop |
| loop::check_trim | the lines must sit within 10% of a rail and read the code that the logic last reported 200 ps or more before the read |

The Icarus shim of d_cosim numbers the outputs port by port in declaration order, each port MSB first, so the deck lists pins_out's 32 nodes and then trim's 7. A testbench (tests/rtl/tb_loop_trim.sv) checks that the top drives code 64 in reset and each lock point's preset after it, with unequal codes.

## 3. Results

Table 1 compares the model bench's figures with the runs before the fit (`signoff sim signoff/tileclock.toml model --corner C`, 2026-12-21, model fitted at each corner from schematic block runs). The earlier figures are those of the CI run of commit 8485d5e with the ring bench's stated nulls (note "Timing sampler trim", last section). The earlier trim margin at tt is that of the last model run before this change, and none was kept for ss_hot and ff_cold.

Table 1. Model bench with the fitted nulls (model).

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| fitted null, lock points a / b (ps) | -0.14 / -0.14 | +11.11 / +11.11 | -4.83 / -4.83 |
| stated null before, N = 24, a / b (ps) | -0.33 / -0.17 | +10.94 / +11.11 | -5.89 / -5.87 |
| stated null before, N = 12, a / b (ps) | +1.44 / +1.52 | +12.77 / +12.67 | -6.67 / -6.22 |
| fitted step / stated step (ps a code) | 0.390 / 0.403 | 0.398 / 0.403 | 0.432 / 0.432 |
| source resistance of the replay (ohm) | 332 | 504 | 267 |
| cal_errors (before) | 0 (0) | 0 (0) | 0 (0) |
| relock_ns (before) | 80 (88) | 88 (80) | 84 (80) |
| relock_drift_ns (before) | 88 (92) | 80 (80) | 84 (84) |
| table_residual_mhz (before) | 7.56 (7.6) | 20.94 (19.9) | 9.21 (5.7) |
| centre_error_mhz (before) | 0.589 (0.59) | 0.905 (1.12) | 1.105 (1.11) |
| trim_margin_codes (before) | 56 (58) | 52 | 35 |

Every change held lock and no ramp slipped at every corner. table_residual misses at ss_hot as before (open list), and at ff_cold it read 9.21 MHz against 5.7 in the CI run, as the single run on the open list read 9.2. The fitted step is the ring bench's N = 24 step at each corner (0.390, 0.398 and 0.432 ps a code), where the stated figure was the mean of both ratios. The fitted nulls lie within 0.2 ps of the stated N = 24 nulls at tt and ss_hot and 1.0 ps later at ff_cold. The model's nulls are read after the sweep's own interpolated lock points, where the ring bench read its nulls after the lock points of its ring-deck runs, so the two differ by any difference between those lock points as well. At ff_cold the coarse deck stopped on "timestep too small" and ran through at half the step, which made the fit's 283 CPU s there.

Table 2 lists the loop bench at tt and ss_hot (`signoff sim signoff/tileclock.toml loop --corner C`, 2026-12-21, schematic and model), with the logic driving the trim. The earlier figures in brackets are those of the datasheet's CI run of commit 70b2a28, with the trim held at 64.

Table 2. Loop bench with the preset trims (schematic).

| Figure | tt | ss_hot |
|--------|----|--------|
| band / codes C, F / free-running ring | 0 / 16, 159 / 5.9995 GHz | 0 / 1, 104 / 5.9992 GHz |
| fitted null, lock points a / b (ps) | -0.08 / -0.07 | +11.10 / +11.10 |
| fitted step (ps a code) | 0.390 | 0.398 |
| centre of the lock range after lock points a / b (ps) | +1.17 / +1.17 | +6.25 / +6.37 |
| bb_pol at a / b | 1 / 0 | 1 / 0 |
| preset trims (bb_pol 0, 1), and on the lines at the stop | 67, 67, and 67 | 52, 52, and 52 |
| trim chosen by the ring bench at N = 24, a / b | 66 / 66 | 53 / 52 |
| trim that the logic drove | 64 in reset, 67 from 8 ns after the first pulse | 64 in reset, 52 from 8 ns |
| error at the first pulse (ring cycles) | +0.0882 (-0.1773) | +0.1935 (-0.1731) |
| locked, lock point, slips | 1, 0, 0 | 1, 0, 0 |
| settle_ns, transistors / model | 4.34 / 4.06 (7.10 / 7.70) | 6.21 / 5.66 (7.47 / 7.85) |
| settle_error_pct (limit 20) | 6.4 (8.6) | 8.9 (5.0) |
| power_mw over 10 cycles | 1.34 (1.34) | 0.92 (0.92) |

The preset trims lie within one code of the codes that the ring bench's trim search chose at N = 24 (note "Timing sampler trim", Table 3). The first pulse now meets a positive error where the CI run met about -0.17 ring cycle. bb_clk leads the pulse centre by 38.9 ps at tt and 52.0 ps at ss_hot (0.23 and 0.31 ring cycle) since the trim's copy gate moved it ahead (note "Timing sampler trim"), and the bench places the first pulse 120 degrees after a ring crossing from bb_clk's edge, so the lock points no longer lie about 175 degrees from that crossing. This was read from the figures and not traced further, and the bench's start no longer meets the error of about -0.17 that its comment states. The logic does not declare lock within the 12 cycles, as before, so the tracker never runs on the trimmed null in these runs.

## 4. CPU

Table 3 lists the CPU of each bench run as the bench printed it (cpu_s, user and system of the bench and its children). The machine ran other jobs at a load average of 4.5 to 7.7 on 8 cores.

Table 3. CPU of the bench runs.

| Run | CPU s | CPU min | of it the null fit (s) | wall s |
|-----|-------|---------|------------------------|--------|
| model, tt | 1,048 | 17.5 | 84 | 684 |
| model, ss_hot | 959 | 16.0 | 77 | 606 |
| model, ff_cold | 1,338 | 22.3 | 283 | 950 |
| loop, tt | 1,244 | 20.7 | 73 | 1,241 |
| loop, ss_hot | 1,227 | 20.5 | 86 | 1,212 |

The null fit adds 73 to 86 CPU s a corner at tt and ss_hot, 6 to 8% of either bench, and 283 at ff_cold with its coarse deck run twice. The open list held the model bench at 11.8, 12.4 and 13.7 CPU minutes and the loop bench at 17.5 and 16.4 at tt and ss_hot, from earlier runs whose parts were not kept, so the rest of the rise was not split between the machine's load and the benches' other parts.

## 5. Design failures

### Trim lines not saved

The first loop run at tt stopped on the run before the first pulse with "no such vector as v(trim6)": the deck saves named vectors only, and the trim lines that it measures at the stop were not among them. The save line now holds them, and a unit test checks it.

## 6. Open

The N = 12 nulls are N = 24's (section 1). The loop bench was run at tt and ss_hot, not at ff_cold, and its logic does not declare lock within the run, so the trimmed null is not yet exercised by the tracker on transistors.

# Oscillator bench cost

The first bench started every code from a kicked state and measured after
two cycles. It took 730 to 850 CPU seconds a corner against a budget of
180, and its frequencies carried about 1% of start-up error (3.826 against
3.782 GHz at the tt middle code, the second from a run that started at the
operating point).

The bench now runs one continuous transient for each group of codes and
steps the code sources between windows. After a step it drops the broken
cycle and one full cycle, then takes the frequency over two cycles, because
the divider on p1 loads alternate cycles unequally (±0.02% at 3.8 GHz). For
a one-unit coarse step the first full cycle is 0.26% off and the next one
is within 0.01% (scratch run, tt, codes stepped 23, 24, 22). Every sweep
run ends on its own first code again after a long jump, and the two values
must agree within 200 ppm. That check bounds the start-up and history error
in the figures and is printed as history_ppm. The step is 1/50 of the
shortest period in the sweep, the same in every sweep run (see the
comment in the bench), and runs go three at a time.

Table 1 gives the cost per corner (signoff sim osc, schematic, final
design, with the machine's other cores busy).

| Corner | CPU s | Wall s | history_ppm |
|---|---|---|---|
| tt | 480 | 249 | 15 |
| ss_hot | 503 | 280 | 12 |
| ff_cold | 685 | 372 | 8 |

The bench still misses its budget of 180 CPU seconds by 2.7 to 3.8 times.
About 50,000 steps are spent a corner, two thirds of each step in the 166
devices of the loads, and 96 of the 112 windows are the coarse sweep that
the overlap row needs. ff_cold costs most because its sweep runs up to
8.9 GHz and takes the smallest step.

## Cost with bands per ratio

The bench now measures every band's ends, sweeps the bands chosen for 3.0
and 6.0 GHz, walks single fine codes near both targets and steps the codes
of a ratio change through the kit drivers, and runs the period split with
the reference running. In the CI sign-off run of 2026-12-20 it took 15.1,
14.2 and 19.1 CPU minutes at tt, ss_hot and ff_cold, against the 8 of
architecture Table 4. The driven fine-step walks take about 6 of them,
because the 30 INVx2 drivers double the cost of a deck and a single step
needs 10 timed cycles a code to read within 2% of a step. The sweep steps
35 points a cycle, which reads every frequency about 0.3% low and leaves
the overlap alone. The miss is listed in signoff/pending as cpu-osc.

## Cost with six-cycle walks

The single-step walks now time each code over six cycles on the rising
and falling crossings of all three stages, from the written stage
outputs, in place of ten cycles on the rising crossings of p0 - n0 read
by measures. The sweep, band-end, fit, split and settling decks are
unchanged, and runs go two at a time. The other ways of cutting the cost
that were tried, and why each was dropped, are in the note on the
oscillator bench's cost trials.

Table 2 gives the CPU time of each part (signoff sim osc, schematic, one
corner at a time with the machine's other cores busy). The run before
the change was made on the same machine the same day, at tt only.

| Part (CPU s) | tt before | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band ends | 53 | 48 | 42 | 45 |
| sweep | 362 | 352 | 348 | 462 |
| fit | 22 | 21 | 17 | 29 |
| split | 34 | 30 | 27 | 54 |
| single-step walks | 184 | 126 | 116 | 111 |
| settling | 56 | 71 | 56 | 53 |
| whole bench | 711 | 648 | 607 | 754 |
| whole bench (CPU min) | 11.9 | 10.8 | 10.1 | 12.6 |

The walks cost a third less. The same settling deck took 56 and 71 CPU s
at tt, and a second run of the changed bench at tt took 737 CPU s with
every figure the same, so the costs scatter by about 15% with the
machine's load. The CI run of 2026-12-20 took 15.1 minutes at tt for the
11.9 measured here before the change. The sweep is now three fifths of the bench and is
held by two limits. Its step cannot grow, because band 0 stopped on
"timestep too small" at 8 ps, and each code needs the cycle broken by
its step, one more cycle and two timed ones, because the first full cycle
after a coarse step is up to 0.23% off. The bench still misses the 8 CPU
minutes of architecture Table 4 at every corner.

Table 3 compares the figures with those of the CI run before the change.
Only the single-step spread moved, and its figures scatter by about
±0.035 with where the code steps fall in the ring cycle, whichever timing
is used (cost trials, section 4). Every other figure comes from an
unchanged deck and reads the same to every printed digit.

| Figure | tt before / after | ss_hot before / after | ff_cold before / after |
|---|---|---|---|
| bands for 3.0 / 6.0 GHz | 3 / 0, 3 / 0 | 3 / 0, 3 / 0 | 3 / 1, 3 / 1 |
| fmin_ghz | 2.162 / 2.162 | 1.676 / 1.676 | 2.559 / 2.559 |
| fmax_ghz | 9.118 / 9.118 | 6.304 / 6.304 | 11.456 / 11.456 |
| overlap_min | 0.391 / 0.391 | 0.422 / 0.422 | 0.353 / 0.353 |
| period_split_pct | 0.014 / 0.014 | 0.030 / 0.030 | 0.007 / 0.007 |
| fine_step_spread_min | 0.971 / 0.991 | 0.938 / 0.973 | 0.941 / 0.991 |
| fine_step_spread_max | 1.035 / 1.009 | 1.040 / 1.044 | 1.051 / 1.004 |
| code_settle_ns | 1.16 / 1.16 | 1.06 / 1.06 | 1.10 / 1.10 |
| history_ppm | 73.4 / 73.4 | 60.8 (after) | 37.2 (after) |

The history figure of the tt run before the change comes from the run of
Table 2, as the CI run's figures list none.

## Cost by part

The time points and CPU time of each part, the time in them that no
figure reads, and the two cuts made after this run (settling carried by
the 6.0 GHz walk, one reference cycle less in the split run) are in the
note on the oscillator bench's cost by part.

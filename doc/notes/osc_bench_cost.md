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

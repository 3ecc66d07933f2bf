# Oscillator bench cost trials

Six ways of cutting the oscillator bench's cost were tried against the
figures of the bench as it stood (signoff sim osc, tt, schematic, 711 CPU s
on a loaded machine). Five of them gave wrong figures or stopped, and one
was kept in part. Every trial ran at tt on scratch decks built by the
bench's own procs, with the band ends and codes of that run.

## 1 Coarser sweep step

The sweep was run at 20 steps a cycle in place of 35, under the same step
limit of 8.2 ps. Two of the six runs stopped on "timestep too small" at
xbias.pd_b, with a singular matrix warned at a coarse varactor's internal
node, at steps of 8.0 and 8.2 ps (band 0, the runs from C = 15 and C = 30).
The bench runs such a run again at half the step, which costs more than
the coarser step saves, and band 0 had run at up to 6.0 ps before. The
least overlap hardly depends on the step, because neighbouring codes share
a run, but by the rule of 3.5 (step / period)^2 the fastest code of a run
would read 0.9% low against 0.3%, and fmin_ghz and fmax_ghz with it. The
sweep keeps 35 steps a cycle.

## 2 Fewer cycles after a coarse step

One sweep run held every code for seven cycles and wrote the ring out
(band 3, C = 0 to 15). Table 1 gives the worst error of each way of timing
a code against the mean of its later cycles.

| Timing after the broken cycle | Worst error (ppm) |
|---|---|
| first full cycle alone | 2300 |
| one cycle, after one skipped (as the model's fits) | 340 |
| two cycles from the falling crossing, half a cycle skipped | 270 |
| two cycles after one skipped (the bench) | 62 |

A band is 2 to 6% of its frequency wide, so 270 ppm on two frequencies
moves a pair's overlap by up to 0.02. A single cycle carries the divider's
unequal load on alternate cycles, about 150 ppm, and the first full cycle
is still pulled by the step. The sweep keeps its windows.

## 3 Kit drivers on the moving lines only

The single-step walks drove only the six fine lines that change in the
walk through INVx2 and held the other 26 at their rails. The ring ran
1.15% slower at the 6.0 GHz codes, and single steps moved by up to 9% of
a step (1.0963, 1.1035, 1.0851, 1.0529 and 1.1215 MHz against 1.1047,
1.1132, 1.1253, 1.1563 and 1.0850 MHz). The varactors on a held line
charge through its driver too, so a held line's driver shapes the steps
of its neighbours. Every line stays driven.

## 4 Fewer timed cycles a code

A code held for 72 cycles with no step read within 0.0036 MHz (standard
deviation of four-cycle blocks at 6.0 GHz) when every block was timed on
the rising and falling crossings of all three stages. After a single fine
step the frequency still moves by about ±0.03 MHz over a few cycles, so
four cycles read a code up to 0.038 MHz (3.4% of a step) off its
ten-cycle value, depending on where they fall. Six cycles on the six
crossings stay within 0.014 MHz of it, and the bench's former timing (ten
cycles on the rising crossings of p0 - n0) within 0.019 MHz. The walks
now time six cycles on the six crossings. Their first and last four
cycles are compared for settling, since halves of three cycles would
differ by the divider's load alone. In the bench the spread then read
0.991 to 1.009 at tt, 0.973 to 1.044 at ss_hot and 0.991 to 1.004 at
ff_cold, against 0.971 to 1.035, 0.938 to 1.040 and 0.941 to 1.051
before (signoff sim osc and the CI run). Within one walk of ten cycles a
code, timing the rising crossings of p0 - n0 alone in place of all six
moved the spread from 0.980 to 1.015 to its earlier 0.971 to 1.035, so
either figure is good to about ±0.035.

## 5 Coarser step in the walks

A held code at 35 steps a cycle read 0.0118 MHz over four-cycle blocks
against 0.0036 MHz at 50, and 0.16% slower (6.0 GHz). The walks keep 50
steps a cycle.

## 6 Fewer codes in the sweep

Every second coarse code with C = 0 and 1 kept, the others taken by 1/f
interpolation, gives the same least overlap per band (0.3943 and 0.3905,
bands 0 and 3), because the least pair lies at the fast edge of a band.
The pairs inside a band then read a smooth curve, which hides the stage
ripple of about ±0.003 and any fault at a carry between measured codes,
and a step of two units would leave about twice the error of section 2
after the dropped cycle (not run). The row would check fewer pairs, so
every code is still swept.

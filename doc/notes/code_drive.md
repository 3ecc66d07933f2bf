# Code lines driven straight from kit inverters

Every code line of the coarse and fine banks, and both bias lines, is
driven by one INVx2_ASAP7_75t_R, as the bank register's output stage, with
no decoupling in the banks. The logic holds the inverted codes, and the
d_cosim fragment inverts them for an inverting cell. A ratio change from
3.0 to 6.0 GHz and back settles within 1.2 ns at every corner, and single
fine steps near both targets stay within 6% of their mean.

## 1 Fault

A coarse or fine unit is a PMOS varactor whose source and drain sit on the
code line, so its inverted channel fills and empties from that line twice
per ring cycle. With INVx1_ASAP7_75t_R alone the ring ran 1.04% fast, so
each bank input had carried 300 fF to vss, 600 fF a line and 18 pF over
the 30 lines. Behind the 6 kΩ of INVx1 that gave a time constant of about
3.6 ns, and a change from N = 12 to 24 needed about 27 ns to come within
one fine step of the new frequency.

## 2 Driver

The channel current meets two impedances on the line: the driver and the
line's own capacitance to the ring nodes. Table 1 shows that the ripple on
a coarse line hardly depends on the driver, because at twice the ring
frequency that capacitance (sixteen coarse units on a bit-3 line) already
has a lower impedance than the kit cells tried. Only the small fine lines
follow the driver. The shift is therefore a smooth function of the code, which
calibration absorbs, and what matters is that single steps stay equal and
that a line settles fast. Table 1 was run on the oscillator bench's deck
with its loads, band 2, C = 23, F = 95, tt, 30 cycles from the kicked
start, banks without decoupling (schematic, scratch decks).

| Line source | Frequency (GHz) | Shift | Ripple, coarse1_3 (mV) | Ripple, fine1_5 (mV) | CPU s |
|---|---|---|---|---|---|
| rail levels | 3.88503 | | 0 | 0 | 17.7 |
| INVx1_ASAP7_75t_R | 3.92537 | +1.04% | 44.5 | 16.4 | 28.0 |
| INVx2_ASAP7_75t_R | 3.91799 | +0.85% | 41.7 | 9.3 | 36.1 |
| INVx3_ASAP7_75t_R | 3.91229 | +0.70% | 39.9 | 6.2 | 42.4 |
| BUFx4_ASAP7_75t_R | 3.90803 | +0.59% | 38.3 | 4.7 | 67.4 |

INVx2 was chosen because it meets the settling and step rows with wide
margins at every corner and costs less simulation time than INVx3 or
BUFx4. INVx3 gave the same fine steps within the measurement's
repeatability (tt, 0.97 to 1.03 of their mean). No decoupling is needed,
since the lines settle in a fraction of a nanosecond and a decap only
lowers the shift, which calibration absorbs anyway.

The shift at the fitted codes, against the rail-level fit that places the
ring within half a fine step of its target, is +0.2% at 6.0 GHz and +1.0%
at 3.0 GHz at tt (6.0109 and 3.0287 GHz), +0.01% and +0.8% at ss_hot, and
+0.3% and +0.9% at ff_cold. The 3.0 GHz codes switch on most coarse units,
so they shift the most.

## 3 Single fine steps

The oscillator bench walks six consecutive fine codes (the fitted code -2
to +3) at each target in one transient per target, every line driven
through INVx2 from PWL sources with 30 ps edges. Each code is held for
three cycles and timed over the next ten at 50 steps a cycle, and the
spans are read directly from ngspice, since a printed edge time carries
only six digits. The same code timed six times in a row stayed within
±0.018 MHz at 6.0 GHz (eight cycles each) and ±0.008 MHz at 3.0 GHz (ten
cycles each), 1.1% and 2% of a step (tt, scratch). Table 2 gives the
steps over their mean (fine_step_spread_min and _max, both targets).
The walks have since moved to six cycles a code timed on the written
crossings of all three stages, at the same step (note on the oscillator
bench's cost trials).

| Corner | Least | Largest | Mean step at 6.0 GHz (MHz) | Mean step at 3.0 GHz (MHz) | Run |
|---|---|---|---|---|---|
| tt | 0.961 | 1.061 | 1.633 | 0.413 | signoff sim osc |
| ss_hot | 0.982 | 1.015 | 1.424 | 0.361 | signoff sim osc |
| ff_cold | 0.962 | 1.033 | 1.818 | 0.465 | signoff sim osc |

A step of F such as 93 to 94 moves stage 2's fine bank from 31 to 32, so
every fine line of that bank switches at once. Walks through the three
carries (F = 92 to 97 at the 6.0 GHz coarse code) gave 1.627, 1.684,
1.622, 1.693 and 1.642 MHz at tt and 1.478, 1.463, 1.517, 1.488 and
1.396 MHz at ss_hot (scratch, INVx2), so the drivers keep the bank
monotonic through its largest carry.

## 4 Settling

One transient holds the 3.0 GHz codes for 2 ns, steps every line to the
6.0 GHz codes through the drivers, holds them for 5 ns and steps back. The
settling time of each direction is the time from the drivers' input edge
until the frequency over two ring cycles stays within one fine step at the
new frequency of its mean over the last 2.5 ns (lib/tcl/settle.tcl). A
ring that has not settled by then is run again with 8 ns windows, and one
that still has not settled reads 5.5 ns. Table 3 gives code_settle_ns, the
worse direction.

| Corner | To 6.0 GHz (ns) | Back to 3.0 GHz (ns) | Run |
|---|---|---|---|
| tt | 0.52 | 1.10 | signoff sim osc |
| ss_hot | 0.44 | 1.18 | signoff sim osc |
| ff_cold | 0.52 | 1.15 | signoff sim osc |

The bias lines go through the same cell, so a ratio change that also
changes the band settles alike. With the 3.0 GHz codes in band 3 (C = 26,
F = 98, 3.003 GHz) and the 6.0 GHz codes in band 1 (C = 11, F = 67,
5.961 GHz) the two directions took 0.51 and 1.16 ns, and the single steps
read 0.971 to 1.025 of their mean (tt, drive checks alone, scratch).

## 5 Cost

The 32 drivers make a ring cycle 2.0 to 2.6 times as costly as rail
sources (a six-code walk at 6.0 GHz, tt, 12 cycles a code: 45 CPU s on
rails, 119 CPU s through INVx2). The band, end, sweep and fit runs of the
oscillator bench therefore keep rail sources, and their range and overlap
figures read the ring up to 1% slower than the driven lines do. A driven
sweep would also need a longer hold at each code: one run through INVx2 at
ff_cold stopped on the bench's own check one cycle after a coarse step,
with successive periods of 251.7 and 252.8 ps (scratch). With three cycles
dropped after each step, the whole bench driven through INVx2 at ff_cold
gave a least overlap of 0.358 against 0.353 on rails, fmin 2.581 against
2.560 GHz and fmax 8.908 against 8.907 GHz, for 1371 CPU s (scratch).

Table 4 gives the cost of the driven runs in the oscillator bench (signoff
sim osc, both walks together, the settling run with 5 ns windows).

| Corner | Walks (CPU s) | Settling (CPU s) | Whole bench (CPU s) |
|---|---|---|---|
| tt | 226 | 62 | 802 |
| ss_hot | 228 | 72 | 748 |
| ff_cold | 249 | 65 | 836 |

The bench took 408 CPU s at tt before the change, on the same day, and its
rail runs are the same decks less the banks' decoupling, which sits on
rail-driven lines there. The driven runs add about 5 CPU minutes a corner,
so the bench runs 12.5 to 14 CPU minutes against its budget of 8.

The loop bench drives its code lines through INVx2 as well, in the closed
loop and in the free-running code search, which now finds C = 5, F = 118
at 5.9994 GHz at tt. Its code lines still start at their levels. It locked
at the second lock point with no slip, settled in 8.0 ns and drew
0.990 mW, in 916 CPU s (search 110, run before the first pulse 47, closed
loop 759), 2.25 CPU s a ring cycle against 1.58 before (signoff sim loop,
tt, schematic).

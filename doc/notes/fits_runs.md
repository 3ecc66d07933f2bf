# Block runs for the phase model

The model bench fits the ring's free-running frequency, its code lag and
its period split from three runs of the oscillator bench's deck
(benches/lib/fits.tcl). The free-running points step the five codes
(C, F) = (0, 0), (0, 189), (23, 95), (45, 0) and (45, 189) inside one
transient per band and temperature on rail sources. The code lag steps
every code and bias line once through the kit INVx2 drivers. The split
is the oscillator bench's own split run. Every figure below is from the
schematic.

## 1 Free-running points

Each code is held for the cycle broken by its step, one cycle more and
one timed cycle. A single timed cycle carries the divider's unequal load
on alternate cycles, which is ±0.02%. The first cycle after the broken
one can still be 3% short (C = 45, F = 0 after C = 23, F = 95, tt,
band 2), and the cycle after it is within 0.01%. The step is 1/35 of the
fastest code's period, as in the oscillator sweep, so trap reads that
code about 0.3% low and the slowest code about 0.03% low. Against runs at
70 steps a cycle the fastest code read 0.22% low and the slowest 0.03%
low (tt, band 2, 25 °C, scratch).

Table 1 compares the bench's points with the same codes held for 16
cycles each at the same step (signoff sim fits against scratch runs).

| Corner, band, temperature | (0, 0) | (0, 189) | (23, 95) | (45, 0) | (45, 189) |
|---|---|---|---|---|---|
| tt, band 2, 45 °C | -0.023% | -0.027% | +0.013% | -0.008% | -0.009% |
| ff_cold, band 0, -20 °C | -0.026% | -0.021% | +0.014% | +0.009% | -0.009% |

The windows come from the first ring's band ends at -20 and 110 °C,
straight in temperature and in capacitance, with the oscillator bench's
5% slack. A window that turns out too short fails its own check, and
that run is repeated once with windows 1.3 times as long (tried with
every guess cut to 0.8 of itself at tt, scratch).

## 2 Code lag

The ring follows a code step within about a cycle, and most of what a
lag can describe is the phase lost in that cycle. A fit whose plateaus
were free as well pulled them 17 and 7 MHz off the measured ones to suit
the two averages across the step, with a residual of 31 MHz (tt, 3.0 to
6.0 GHz, scratch). The plateaus are therefore the measured ones, and tau
alone is fitted to the two-cycle averages, each against the first-order
response's mean over the same span. The residual is then 0.7% of the
step up and 2.1% of the step down at tt, and 1.8% and 1.2% of the step
down at ss_hot and ff_cold (signoff sim fits). A residual above 5%
fails.

The fitted tau depends on where in the ring cycle the step lands. Leads
4% apart gave 0.102 and 0.093 ns at ss_hot and 0.095 and 0.093 ns at tt
for the same codes, so tau is good to about 10%, which is 0.03 of a
ring cycle of phase after a step from 3.0 to 6.0 GHz.

Settling is judged against the fine step at the new codes, taken from
the ring moved by 16 fine codes at the end of the run. The tail that
gives the final frequency is eight ring cycles. A tail of 1.5 ns held
only two two-cycle averages at 3.0 GHz, which settle.tcl refuses.

## 3 Run cost

The free-running points first went through osc::run, two timed cycles a
code and five dropped after the kicked start. That took 57.5 CPU s per
temperature at tt, 172 s for three. One timed cycle and two dropped
after the start brought it to 42 s. A step left to ngspice's own
control under a 10.6 ps limit stopped on "timestep too small" at
xbias.pd_b after 0.47 ns, as the oscillator bench's first runs did.

Table 2 gives the CPU seconds of each run (signoff sim fits, points at
-20, 45 and 110 °C, the lag from the 3.0 GHz codes to the 6.0 GHz codes,
with the machine's other cores busy).

| Corner | Points | Lag | Split | All three |
|---|---|---|---|---|
| tt | 119 | 35 | 31 | 185 |
| ss_hot | 123 | 26 | 29 | 178 |
| ff_cold | 137 | 37 | 54 | 228 |

The same lag deck took 26 and 35 CPU s in two runs at tt, so the figures
scatter by about 15% with the machine's load. At ff_cold the split run
stops on "timestep too small" at its full step and runs again at 0.75
of it, as in the oscillator bench, which costs about 15 s. The target of
180 CPU s is missed at ff_cold by about a quarter.

# Capacitive range, bias bands and fine step

Each ratio keeps its own bias band, chosen at calibration by the bounds of
the datasheet (section 3, start-up and band selection). Before, one band
served every ratio. The start-up rule took the band whose middle code (C =
23, F = 95) lay nearest 3.8 GHz, and that band had to reach both 3.0 and
6.0 GHz.

## 1 One band for every ratio

With four bands a step r apart, a part whose corner falls between two bands
runs its chosen band up to sqrt(r) off 3.8 GHz, 7% to 11% for the measured
r of 1.15 to 1.23. The range of that band must then still reach 2.85 and
6.3 GHz, which needs a capacitive range R = fmax/fmin of about 2.8 at r =
1.2. Table 1 gives the range at the chosen band (osc bench with the
middle-code rule, signoff sim osc, schematic).

| Corner | Band | f_mid (GHz) | fmin (GHz) | fmax (GHz) | R | Fine step at 6.0 GHz (MHz) |
|---|---|---|---|---|---|---|
| tt | 2 | 3.884 | 2.680 | 7.342 | 2.74 | 1.62 |
| ss_hot | 0 | 3.861 | 2.820 | 6.314 | 2.24 | 1.42 |
| ff_cold | 3 | 3.927 | 2.561 | 8.908 | 3.48 | 1.80 |

R moves from 2.24 at ss_hot to 3.48 at ff_cold because the 11 fF of fixed
capacitance per node is ideal and scales with cap_scale (1.10 against
0.90), while the varactors invert over less of the swing at the slow, hot
corner. With the band at a selection boundary the range reached only 5.78
GHz at ss_hot, against 6.0 GHz. Raising R at ss_hot to 2.8 by less fixed
capacitance raises it at ff_cold to about 4.5, where the fine step at 6.0
GHz passes its 2.0 MHz budget (section 4), so no fixed capacitance served
both corners.

One band also fails over temperature. At a fixed code the ring slows by
1.19 to 1.28 from -20 to 110 °C. At tt a start at -20 °C picks the band
whose top at 110 °C is about 5.6 GHz, and a start at 110 °C picks one whose
bottom at -20 °C is about 3.4 GHz.

## 2 Band per ratio

The logic counts both ends of every band at calibration and keeps, for each
ratio, the band that holds the target over the whole ramp with the most
balanced margin. A band then has to hold only its own targets, so 3.0 and
6.0 GHz can lie in different bands and R no longer has to span both. The
rows on the range at a selection boundary (range_edge_low, range_edge_high)
were removed, and rows on headroom over the temperature ramp, from the
model, take their place.

The oscillator bench follows the calibration. It measures the top (C = 0, F
= 0) and the bottom (C = 45, F = 189) of every band at the corner's
temperature, applies the rule of lib/tcl/bandrule.tcl, and sweeps every
coarse code at both fine ends in the band for 3.0 GHz and in the band for
6.0 GHz. fmin_ghz is the lowest frequency of the first band, fmax_ghz the
highest of the second, and overlap_min the least overlap in either. The
fine step is fitted at each target in its own band.

## 3 Measured bands

Table 2 gives the band ends at each corner's temperature (signoff sim osc,
schematic, runs of section 5). They agree with the first ring's tables
within 0.4%.

| Band | tt top | tt bottom | ss_hot top | ss_hot bottom | ff_cold top | ff_cold bottom |
|---|---|---|---|---|---|---|
| 0 | 9.131 | 3.735 | 6.318 | 2.819 | 12.475 | 4.422 |
| 1 | 8.262 | 3.185 | 5.641 | 2.403 | 11.461 | 3.786 |
| 2 | 7.345 | 2.679 | 4.973 | 2.043 | 10.326 | 3.188 |
| 3 | 6.255 | 2.163 | 4.218 | 1.678 | 8.907 | 2.560 |

Table 3 gives the bands chosen and the figures in them (same runs). A
margin is what the bound leaves beyond the target and its own margin of 8
fine steps and half the lock range, in percent of the target.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band for 3.0 GHz | 3 | 3 | 3 |
| margin below / above 3.0 GHz (%) | 13.9 / 73.0 | 27.6 / 39.7 | 13.9 / 146.6 |
| band for 6.0 GHz | 0 | 0 | 1 |
| margin below / above 6.0 GHz (%) | 25.7 / 26.2 | 39.3 / 4.6 | 36.3 / 58.6 |
| fmin_ghz | 2.162 | 1.676 | 2.559 |
| fmax_ghz | 9.117 | 6.304 | 11.456 |
| overlap_min | 0.391 | 0.423 | 0.354 |
| C / F at 6.0 GHz | 16 / 85 | 1 / 96 | 20 / 102 |
| C / F at 3.0 GHz | 26 / 79 | 12 / 46 | 36 / 116 |
| fine step at 6.0 GHz (MHz) | 1.090 | 1.428 | 1.137 |
| fine step at 3.0 GHz (MHz) | 0.512 | 0.646 | 0.456 |
| fine codes from 6.0 GHz to a band end | 1882 | 203 | 2514 |
| fine codes from 3.0 GHz to a band end | 2273 | 1333 | 1135 |

The locked rows are met at every corner. The tightest margin is the hot top
of band 0 for 6.0 GHz at ss_hot, 4.6%, where the measured top is the slow
corner's own constant. The cold bottom for 3.0 GHz is the fast corner's
constant of band 3 (2.56 GHz) at tt and ff_cold, which leaves 13.9%. No
target lies within 8 fine codes of an end of its band. The codes to a band
end are counted with the fitted step growing as f squared.

Every figure of the sweep reads low by about 0.3%, the error of trap at 35
steps a cycle: fmax at ss_hot is 6.304 GHz in the sweep and 6.318 GHz in
the run of band tops, which takes 69 steps a cycle there. The overlap does
not see this error, because neighbouring coarse codes share a run and a
step (scratch run, tt, band 2, codes 10 to 13: overlap 0.3955, 0.3948 and
0.3964 at 100, 50 and 35 steps a cycle).

## 4 Fine step

The step at 6.0 GHz has a floor of about 36 (R - 1) / (S f_top) MHz with
f_top in GHz. S is set by the code widths: 45 coarse units of about 0.62 of
the 189-code fine range give S near 5,300, and the port widths fix both.
Raising R at ss_hot to 2.8 by less fixed capacitance would raise it at
ff_cold to about 4.5, where f_top near 10 GHz gives a floor of about 2.3
MHz, over the 2.0 MHz budget.

With a band per ratio, 6.0 GHz lies in a faster band at tt and ff_cold than
under the single band (f_top 9.1 and 11.5 GHz against 7.3 and 8.9 GHz), and
its step falls from 1.62 to 1.09 MHz and from 1.80 to 1.14 MHz. The slow
corner keeps band 0 and a step of 1.43 MHz. The step at 3.0 GHz has no
budget of its own.

## 5 Bench cost

Table 4 gives the CPU seconds of each stage (signoff sim osc, schematic,
final design, two runs at a time, with a machine load of 2 to 3.5). The
band ends take two runs of four points, the sweep six runs of 33 points and
the fine-step fit two runs of five points.

| Corner | Band ends | Sweep | Fit | Whole bench | Wall |
|---|---|---|---|---|---|
| tt | 48 | 339 | 29 | 416 | 241 |
| ss_hot | 37 | 444 | 33 | 514 | 285 |
| ff_cold | 49 | 398 | 33 | 480 | 288 |

At a load of 4 to 5 the same work took 592 CPU seconds at tt and 594 at
ff_cold, so these figures move by up to 40% with what else the machine
runs.

The single-band bench took 354 CPU seconds at tt on the same machine at a
load under 1, and a second band at its cost would have doubled the sweep.
Four things were cut. The middle-code run and the old ends run are gone.
Each sweep run takes the step of its own shortest period instead of that of
the fastest code in the band, which keeps the overlap exact because every
pair of neighbouring coarse codes lies in one run. At 50 steps a cycle a
band then took about 30,000 time points at tt, against 45,000 for the one
band of the old bench. The sweep steps 35 times a cycle instead of 50,
which saves 17% of the Newton iterations (25% of the time points) for 0.15%
more frequency error. The window slack fell from 1.08 to 1.05, because the
period guess from the measured band ends is within 0.1%.

The step limit was 6 ps everywhere, which held the slow bands at ss_hot to
40 to 100 steps a cycle. A limit of 10 ps stopped on "timestep too small"
at ff_cold in three runs (band bottoms at 6.4 ps, the slowest sweep run at
8.3 ps and the fit at 3.0 GHz at 9.5 ps), each run again at half the step,
while 10 ps held in the two slowest sweep runs at ss_hot (scratch runs,
frequencies within 0.14% and overlap within 0.0004 of the 6 ps runs). The
limit now follows the corner's speed: 6 ps times the fast corner's period
at the top of band 0 (80 ps) over the measured one, and 10 ps at most,
which gives 6.0, 8.2 and 10 ps at ff_cold, tt and ss_hot. That cut the
sweep at ss_hot from about 57,000 to 45,000 time points and at tt by 9%,
though at tt with no gain in CPU at a similar load, because a longer step
takes more Newton iterations. The band-bottoms run, which changes band
between points, also stopped at 6 ps at ff_cold and runs at 4.5 ps (5.2 ps
also held, scratch run).

At the lighter load the bench meets its budget of 480 CPU seconds a corner
at tt and ff_cold and exceeds it by 7% at ss_hot, where the slowest band is
swept. The repeated first point of each sweep run moved 0 to 87 ppm over
these runs, against the 200 ppm check, and two runs of the same corner
differ by up to 2% in the fitted fine step.

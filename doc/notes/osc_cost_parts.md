# Oscillator bench cost by part

The oscillator bench spends nearly all its time in ngspice loading the
BSIM-CMG devices. On the first 3 ns of the band 0 sweep deck at tt, device
load took 91% of the analysis time, at 3.6 Newton iterations a time point
(4,943 iterations over 1,384 points, ngspice rusage). A time point of a
deck with rail code sources costs about 10 ms, and one with the 32 kit
drivers about 20 ms, so the cost of each part is set by its time points.
Table 1 gives them with the CPU time of two runs at tt on the same machine
the same day, before and after the cuts of section 3 (`signoff sim
signoff/tileclock.toml osc --corner tt`, schematic, 2026-12-20, other
runs on every core).

| Part | Runs before / after | Time points before | CPU s before | Time points after | CPU s after |
|---|---|---|---|---|---|
| band ends | 2 / 2 | 6,509 | 63.0 | 6,509 | 65.9 |
| sweep | 6 / 6 | 44,070 | 463.3 | 44,070 | 529.2 |
| fit | 2 / 2 | 2,964 | 36.3 | 2,964 | 34.7 |
| split | 1 / 1 | 3,126 | 49.3 | 2,515 | 39.1 |
| single-step walks | 2 / 2 | 8,418 | 184.2 | 11,219 | 238.3 |
| settling | 1 / 0 | 4,061 | 68.9 | (in the walks) | |
| whole bench | 14 / 13 | 69,148 | 864.9 (14.4 min) | 67,277 | 907.1 (15.1 min) |

The load rose between the two runs. The unchanged decks (band ends, sweep
and fit) took 562.5 CPU s in the first and 629.8 in the second, 12% more
for the same time points, so the raw totals cannot be compared. Scaled by
that ratio, the changed parts (split, walks and settling) fell from 302.4
to 247.8 CPU s, and the bench from 864.9 to about 810 CPU s, 6% less.
A run of the first form of the walk cut (section 3) half an hour earlier took
741.1 CPU s, with the unchanged decks 9% cheaper than in the run before.

## 1. Time that no figure reads

The sweep holds each code for 4.41 guessed cycles and times two of them.
The cycle broken by the code step and the one after it cannot be timed
(cost trials, section 2), and the time left after the second timed cycle
was 0.2 to 1.3 cycles (mean about 0.75) at tt, set by where the step
falls in the ring cycle. The first code of each run is held 2 cycles
longer than it needs after the kicked start, and the repeated first code
that bounds the history error is 5% of the sweep. These are each a few
per cent and were left alone, because moving any code step moves where
every later step falls, and with it the figures by up to the 62 ppm of
the cost trials' Table 1.

Every deck starts with the power-down source's breakpoints every 2 ps over
the first 200 ps, and each breakpoint cuts the next step to a tenth. That
costs about 390 time points a deck (457 in the first 200 ps of the band 0
sweep deck against 68 in the next 200 ps), about 7% of the bench. The
train cannot be shortened. With breakpoints to 100 ps only, a band 3
sweep deck at ff_cold stopped on "timestep too small" at xbias.pd_b at
201 ps with 6.55 ps steps, and with no train a band 3 deck at ss_hot with
10 ps steps stopped at 27 ps. With the full train both ran. Decks at
steps of 2.3 to 4.5 ps (the band-end runs at all three corners, the band 0
sweep deck at ff_cold) ran their first 1.5 ns without the train, so a
train kept only above some step would save about 2,000 time points at tt.
That was not made, because the stops come and go with the phase of the
start and a stopped deck runs again at half its step.

The band-end windows are sized for the slow hot corner, so at tt 4 to 7
cycles were left after each timed code, about 40% of those runs. Shorter
windows would need the corner's speed before the first run, which the
bench reads from that run.

No deck was run again at half its step at tt in either run. At ff_cold the
split run stops at its first falling reference edge at the full step and
is run again at 0.75 of it.

## 2. Sweeps per band

The overlap row reads the 45 pairs of adjacent coarse codes in each band
that a target uses, and the two bands differ at every corner (3 and 0 at
tt and ss_hot, 3 and 1 at ff_cold), so neither sweep can go. Within a band
the codes can be split into runs in other ways. Table 2 gives the time
points that the bench's own window and step rules give for the tt band
ends, with every run stepped at 35 points of its fastest code's period
(computed from those rules with 9 time points for each code step's edges,
not run; the bench's own sweep took 44,070, the rest being the
power-down breakpoints).

| Runs a band | Time points, bands 0 and 3 |
|---|---|
| 1 | 54,857 |
| 2 | 42,948 |
| 3 (the bench) | 42,127 |
| 4 | 42,536 |
| 5 | 43,652 |

One transient a band would step the slow codes at the fast code's step and
cost 30% more. Three runs a band is the least, so the sweep is unchanged.

## 3. Cuts made

Two cuts were kept, in the runs of the kit-driven checks and of the split.

The settling run held the 3.0 GHz codes for 2 ns, stepped to the 6.0 GHz
codes for 5 ns and back for 5 ns, all at the step of the 6.0 GHz walk,
with 7 ns of it at 3.0 GHz. The 6.0 GHz walk now carries both ratio
changes. It holds the 3.0 GHz codes for 2 ns from the kicked start, steps
to its first code and holds it for the settling window, walks the other
five codes, and steps back to the 3.0 GHz codes for another window. The
first code is timed over the last cycles of its window. The 3.0 GHz walk
runs alone, as before, at its own coarser step of 6 ps. The kit-driven
time points fell from 12,479 to 11,219.

The split run dropped a whole reference cycle before the measured one.
The reference now starts high, so pulse_gen sees a falling edge at
0.55 ns before the rising edge at 2.54 ns from which the cycle is
measured, and the run ends at 6.9 ns in place of 8.9 ns. In the earlier
run the ring periods over the first reference cycle already repeated
those of the second to 0.002 ps.

A first form of the walk cut gave each walk the ratio change that leads to
it, so the 3.0 GHz walk stepped from the 6.0 GHz codes at its own 6 ps
step. At ff_cold that run stopped on "timestep too small" and was run
again at 3 ps, which cost more than the cut saved (384 CPU s for the
checks against 233 now), so it was dropped.

## 4. Figures

Table 3 compares the figures of the two tt runs, and of the ff_cold run
of the bench after the cuts with the CI run.

| Figure | tt before | tt after | ff_cold CI run | ff_cold after |
|---|---|---|---|---|
| fmin_ghz | 2.16176 | 2.16176 | 2.559 | 2.55866 |
| fmax_ghz | 9.11759 | 9.11759 | 11.456 | 11.456 |
| overlap_min | 0.390514 | 0.390514 | 0.353 | 0.353465 |
| history_ppm | 73.402 | 73.402 | 37.2 | 37.229 |
| period_split_pct | 0.0139967 | 0.0138327 | 0.007 | 0.00713 |
| fine_step_spread_min | 0.991061 | 0.991301 | 0.991 | 0.992050 |
| fine_step_spread_max | 1.00918 | 1.01858 | 1.004 | 1.006195 |
| code_settle_ns | 1.15886 | 1.18584 | 1.10 | 1.0414 |

The sweep, band-end and fit decks are unchanged, and their figures read
the same to every printed digit. The split over the first measured cycle
read 0.01383% at tt against 0.01400% over the second, a change of 0.3% of
the limit. The 3.0 GHz walk is the same deck as before and gave the same
steps. The 6.0 GHz walk times its first code later and its steps fall at
other phases of the ring cycle, so the largest step moved by 0.009 of the
mean, inside the ±0.035 that the cost trials (section 4) found for this
figure. The settling back to 3.0 GHz depends on where the step falls in
the ring cycle. Leads of 2.00, 2.05, 2.10 and 2.15 ns before the step gave
1.210, 1.170, 1.163 and 1.214 ns at tt (scratch runs of the first form,
6 ps step), so the figure is good to about ±0.03 ns there, and the later
reading stays inside that. At ff_cold the step back read 1.10 ns in the CI
run, 1.150 in the first form and 1.041 now, so the scatter there is at
least ±0.05 ns, and the row's limit is 5 ns.

At ff_cold the sweep, band-end, fit and split figures after the cuts are
those of the first form's run to every printed digit, and the sweep
figures those of the CI run. The walks and settling gave the same figures
as a scratch run of the changed checks alone at the same codes.

## 5. Result

The cuts take about 6% off the bench at tt (Table 1, scaled for load),
which would bring the CI run's 15.8 CPU minutes at tt to about 14.8. At
ff_cold the bench took 916.0 CPU s (15.3 min) over 70,831 time points,
against 1,086.3 CPU s and 73,795 points for the first form of the walk
cut in a run under the same load, in which the 3.0 GHz walk ran again at
half its step. By the layouts, the kit-driven checks at ff_cold fell from
about 12,500 time points to 11,216 and the split, with its stopped first
attempt, from about 5,100 to 3,600.

The bench still misses the 8 CPU minutes of architecture Table 4 at every
corner. The sweep is three fifths of it, and its step, windows, codes and
runs are each at the limit that the cost trials or section 2 set.

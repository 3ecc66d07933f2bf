# Ring bench cost

The ring bench was planned at 6 CPU minutes a corner. At tt it took 1808
CPU seconds and 1012 s of wall time with two decks at a time (`signoff sim
ring`, schematic), and at ss_hot 1814 CPU seconds and 1083 s. Table 1 lists where the time goes.

Table 1. CPU seconds per part of the ring bench (tt).

| Part | Decks | CPU s |
|------|-------|-------|
| band ends and code fits, both targets | 2 + 2 | 95 |
| sweeps, 24 pulses and 4 dropped edges at each target | 2 | 174 |
| lock-point runs at the nominal devices | 2 | 128 |
| seeds, runs to the first pulse and lock-point runs | 10 + 10, and 4 run again | 1162 |
| decisions, F two codes either side at each target | 4 | 249 |
| all | | 1808 |

A ring cycle of the one-pulse deck costs about 0.65 CPU s at 6.0 GHz and
about 1.3 CPU s at 3.0 GHz, where the step is held to 3.4 ps (note "One-pulse
deck stopped at 3 GHz on its time step"). The seeds take two thirds of the
time because the sampler null has to be found for each of them at both lock
points and both ratios, and four of the ten lock-point runs at tt needed a
second run because the seeded null lay more than 4 ps from the nominal
one. The decision runs need whole reference cycles between their edges,
two pulses and a dropped edge at each lock point, about 110 ring cycles at
6.0 GHz.

By an estimate from the cost per cycle (not run), seeds at the response's
peaks only, without the null, would take about 300 CPU s and the bench
about 950. The 6
minutes of the plan cannot hold a null over five seeds at two ratios with
this deck.

## Cut for CI

The sampler null over the seeds now runs outside CI (make ring-mismatch,
note "Sampler null off the lock point, and wide with mismatch"). In CI each
seed and ratio runs one short deck with four pulses planned on the nominal
sweep's timeline: at the lock point, at the greatest pull, at the lock
point again and at the least pull. The null scans take 8 dropped edges
instead of 10, and every deck of a corner runs at one step (note "Half-step
reruns moved the ring at ff_cold"). A sweep of 16 pulses and 2 dropped
edges was tried first. At ff_cold the pull bunched its phases and left a
gap of 0.278 cycle, against the bench's limit of 0.16, so the sweep keeps
24 pulses with 2 dropped edges. Decision runs with one hold pulse instead
of two were tried at ff_cold and tt. At tt they gave the same decisions
and lags as two (note "Sampler null moved between ring bench runs at tt"),
but the bench kept two, as the tracker sees them in lock, until the second
cut below.

Table 2 lists the runs of the cut bench (`signoff sim ring`, schematic).
The ff_cold run and the first tt run had one hold pulse in their decision
runs, and the second tt run two, as the bench has now.

Table 2. CPU seconds per part of the cut ring bench.

| Part | Decks | ff_cold, 1.65 ps, one hold pulse | tt, 3.3 ps, one hold pulse | tt, 3.3 ps, two hold pulses |
|------|-------|------|------|------|
| band ends and code fits | 2 + 2 | 135 | 120 | 133 |
| sweeps | 2 | 342 | 229 | 222 |
| lock-point runs at the nominal devices | 2 | 288 | 156 | 177 |
| seeds at the peaks | 10 | 502 | 296 | 252 |
| decisions | 4 | 419 | 177 | 371 |
| all | | 1686 | 979 | 1156 |

At ff_cold the step is half that of tt and ss_hot, so every deck costs
about twice as much, and the bench takes 28.1 CPU minutes against the
6 of the plan. At tt it takes 19.3 with two hold pulses. The peak decks of the seeds are
planned on the nominal timeline, and a seed that moves the ring's period
by about 1% puts its peak pulses up to 0.04 cycle from the planned phases.
At ff_cold seed 2 at N = 12 met its greatest pull 0.041 cycle late and read
0.054 cycle against 0.093 at the nominal devices, so the least seeded lock
range (31.5 MHz at N = 12) is a lower bound, and step_ratio errs high.

## Second cut

Four changes were made together and measured side by side against the
bench before them at tt, both benches running at once with one deck each
(`signoff sim ring --corner tt`, schematic, 2026-12-20).

- Events come two ring cycles apart instead of three, and three after the
  settling edge as before. The planned phases are unchanged, because only
  whole cycles are removed, so the sweep meets the ring at nearly the same
  phases and its greatest and least dtheta moved by less than 0.0002 cycle.
- The decision runs hold the ring with one pulse a reference cycle before
  the dropped edge instead of two, which had given the same decisions and
  lags at tt before (note "Sampler null moved between ring bench runs at
  tt").
- The band ends run at the corner's step where that is coarser than the
  oscillator bench's 2.29 ps, which chose the same bands and codes.
- Every deck ends 150 ps and two cycles after its last edge, which costs
  about 0.1 ns a deck (note "One-pulse analysis stopped at ss_hot").

Table 3 lists the CPU seconds of both runs.

Table 3. CPU seconds per part at tt, before and after the second cut.

| Part | Before | After |
|------|--------|-------|
| band ends and code fits | 125.6 | 98.0 |
| sweeps | 228.5 | 182.0 |
| lock-point runs at the nominal devices | 157.5 | 148.9 |
| seeds at the peaks | 235.6 | 237.5 |
| decisions | 336.7 | 216.9 |
| all | 1083.8 | 883.4 |

The seeds' decks are 12% shorter but took no less CPU time, so a seeded
deck's cost is set largely by its start, which every deck pays once.
Table 4 lists the figures of both runs.

Table 4. Figures at tt, before and after the second cut.

| Figure | Before | After |
|--------|--------|-------|
| lock range, N = 12 / 24 (MHz) | 51.92 / 54.39 | 51.91 / 54.35 |
| least seeded lock range, N = 12 / 24 (MHz) | 44.80 / 44.75 | 45.36 / 46.56 |
| step_ratio, N = 12 / 24 | 0.0116 / 0.0245 | 0.0115 / 0.0234 |
| lock points, N = 24 (ps) | 77.89, 161.22 | 77.91, 161.24 |
| sampler null, N = 12, points a, b (ps) | -2.63, -2.77 | -3.39, -2.70 |
| sampler null, N = 24, points a, b (ps) | -3.99, -3.95 | -4.04, -4.02 |
| sampler clock lag at the reference rate, N = 12 / 24 (ps) | 5.58 / 5.76 | 5.62 / 5.76 |
| decision_errors | 4 | 4, the same eight signs |

Every figure stayed within its resolution except the least seeded lock
range at N = 24. The seeds' peak pulses are planned on the nominal
timeline, and a seed whose period differs drifts from it between the pulse
at the lock point and the peak pulse that follows. Two cycles leave less
drift than three. Seed 1 at N = 24 met its least pull at 0.5593 against
0.5514 before, with 0.5773 planned, and read -0.0806 against -0.0739 cycle.
The seeded range is a lower bound set by how near its pulses come to the
peaks, so the figure moved towards the seed's own range, and step_ratio
down with it.

At ss_hot the bench took 773.7 CPU s (12.9 minutes), with one more short
run to fill a gap in the sweep at N = 24. The run before it had stopped
(note "One-pulse analysis stopped at ss_hot"). At ff_cold it took 1590.3
CPU s (26.5 minutes) at 1.65 ps against 1872.1 s in the CI run, on a
machine loaded differently. Table 5 compares its figures with the CI run's.
The least seeded lock range rose for the reason given above, most at
N = 12, where seed 2 met its greatest pull at 0.4132 against 0.4213 before
(0.3798 planned) and read +0.0597 against +0.0539 cycle.

Table 5. Figures at ff_cold, CI run and after the second cut (1.65 ps).

| Figure | CI run | After |
|--------|--------|-------|
| lock range, N = 12 / 24 (MHz) | 46.39 / 51.43 | 46.42 / 51.43 |
| least seeded lock range, N = 12 / 24 (MHz) | 31.48 / 41.81 | 34.24 / 43.33 |
| step_ratio, N = 12 / 24 | 0.0144 / 0.0276 | 0.0133 / 0.0266 |
| sampler null, N = 12, points a, b (ps) | -1.63, -1.72 | -1.66, -1.81 |
| sampler null, N = 24, points a, b (ps) | -1.26, -1.25 | -1.40, -1.39 |
| sampler clock lag at the reference rate, N = 12 / 24 (ps) | 3.57 / 3.59 | 3.59 / 3.59 |
| decision_errors | 4 | 4, the same eight signs |

Table 6 lists the CPU seconds per part of the bench after the second cut at
every corner.

Table 6. CPU seconds per part after the second cut.

| Part | tt, 3.3 ps | ss_hot, 3.3 ps | ff_cold, 1.65 ps | ff_cold, 2.0 ps |
|------|------------|----------------|------------------|-----------------|
| band ends and code fits | 98.0 | 88.5 | 169.8 | 152.4 |
| sweeps, and the filling run at ss_hot | 182.0 | 161.4 | 315.3 | 267.1 |
| lock-point runs at the nominal devices | 148.9 | 139.1 | 269.6 | 230.6 |
| seeds at the peaks | 237.5 | 192.1 | 461.8 | 348.1 |
| decisions | 216.9 | 192.6 | 373.8 | 339.9 |
| all | 883.4 | 773.7 | 1590.3 | 1338.1 |

A step of 2.5 ps at ff_cold took 1010 CPU s with the same cuts, but moved
the sampler null by 1.1 to 1.4 ps and the decisions, and was refused. A
step of 2.0 ps took 1338.1 CPU s (22.3 minutes) and kept every figure
within its resolution, and ff_cold now runs at 2.0 ps (note "Half-step
reruns moved the ring at ff_cold").

The bench still takes two to two and a half times the 6 minutes of the
plan at tt and ss_hot and nearly four times at ff_cold. What is left is
set by what the bench must show. The decision runs hold the ring for a
whole reference cycle before each of their eight dropped edges, the seeds
need ten decks of their own, and the sweeps need 24 pulses to bound their
gaps. Each deck also pays about eight cycles to start the ring and the
reference path.


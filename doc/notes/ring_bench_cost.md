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
but the bench keeps two, as the tracker sees them in lock.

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

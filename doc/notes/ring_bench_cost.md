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

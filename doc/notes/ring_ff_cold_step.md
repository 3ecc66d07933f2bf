# Half-step reruns moved the ring at ff_cold

At ff_cold every one-pulse deck of the ring bench, sweeps, lock-point runs
and decision runs at both ratios, stopped on "timestep too small" at the
3.4 ps limit and ran through at half of it, while the code fits had run at
3.4 ps. Trap reads a ring's frequency low by about 3.5 (step / period)^2,
0.15% at 3.4 ps and 6.0 GHz, so the ring in the halved decks ran about
7 MHz above the frequency that its fitted code promised. The decision runs
meant to hold the ring two fine codes either side of N f_ref then found it
9.6 and 5.0 MHz fast at N = 24, and 1.5 MHz fast and 0.3 MHz slow at
N = 12, instead of about 2.3 MHz either way, and the pulses meant to hold it
in lock landed up to 0.03 cycle from their planned phases (signoff sim
ring, ff_cold, schematic).

The expected sign of each decision is taken from the drift the decision
run itself measures, so the count of wrong decisions stayed correct, but at
N = 24 no decision at ff_cold tested a slow ring.

Every deck of a corner, the code fits included, now runs at one step taken
from a table of corners: 3.3 ps at tt and ss_hot and 1.65 ps at ff_cold (2.0 ps since, below),
the step at which the halved ff_cold decks had run through, and the least
of the table at a corner it does not list. A deck that still stops is not
run again on its own. The whole sequence stops and runs again from the code
fits at half the corner's step, so that the ring always runs at the code
that its fit chose. A fit that the oscillator bench's own retry ran at half
the step counts as stopped too, which is read back from the fit's deck. The
band ends keep the oscillator bench's step, because they only choose the
band. At ss_hot the code fit that had stopped at 3.4 ps (band 3, C = 12,
F = 50, 58 and 66) ran through at 3.3 ps in 17.6 CPU s.

## Coarser steps tried again

The two sweeps of the CI run at ff_cold (band 3, C = 36 and band 1, C = 20)
were run again from their decks at other steps. At 3.3 ps both stopped on
"timestep too small" at xbias.pd_b, at 1.16 ns (N = 24) and 1.76 ns
(N = 12), just after the first reference edge, with singular-matrix
warnings at a fine varactor's internal node. At 2.5 ps both ran through,
in 101 and 190 CPU s, and their lock ranges came within 1.3% of the
1.65 ps decks'. The whole bench at 2.5 ps (signoff sim ring, ff_cold,
schematic, with the cuts of note "Ring bench cost") ran through in 1010 CPU
s against 1872 s, but it moved the sampler null from -1.72 to -2.87 ps at
N = 12 and from -1.26 to -2.62 ps at N = 24, beyond the 0.8 ps of its scan,
and the dropped-edge decisions from four wrong to none. The same bench at
1.65 ps read -1.66 to -1.81 ps and -1.39 to -1.40 ps with four wrong
decisions, as the CI run did, so the step moves the null, and 2.5 ps was
refused.

At 2.0 ps the bench ran through in 1338 CPU s against 1590 s at 1.65 ps,
one run after the other on the same machine. Table 1 compares the figures.
The null moved by 0.61 ps at most, inside the 0.8 ps of its scan, and every
other figure by less than 0.5%. ff_cold now runs at 2.0 ps. The one-pulse
sweeps of the model and agree benches at ff_cold (C 20, F 114 and C 8,
F 141), run again from the CI run's decks at 2.0 ps, ran through in 173
and 164 CPU s.

Table 1. Ring bench at ff_cold at two steps (signoff sim ring, schematic).

| Figure | 1.65 ps | 2.0 ps |
|--------|---------|--------|
| codes at N = 12 / 24 (band, C, F) | 3, 36, 122 / 1, 20, 117 | 3, 36, 122 / 1, 20, 116 |
| lock range, N = 12 / 24 (MHz) | 46.42 / 51.43 | 46.52 / 51.55 |
| least seeded lock range, N = 12 / 24 (MHz) | 34.24 / 43.33 | 34.17 / 43.31 |
| step_ratio, N = 12 / 24 | 0.0133 / 0.0266 | 0.0133 / 0.0267 |
| sampler null, N = 12, points a, b (ps) | -1.66, -1.81 | -2.27, -1.69 |
| sampler null, N = 24, points a, b (ps) | -1.40, -1.39 | -1.22, -1.23 |
| decision_errors | 4 | 4, the same eight signs |
| CPU s | 1590.3 | 1338.1 |

The null still depends on the step by up to about 1 ps between 1.65 and
2.5 ps, as it did at tt between 3.3 and 3.4 ps (note "Sampler null moved
between ring bench runs at tt"), so no step of this bench reads it to
better than about 1 ps.


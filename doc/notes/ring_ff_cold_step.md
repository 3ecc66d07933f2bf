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
from a table of corners: 3.3 ps at tt and ss_hot and 1.65 ps at ff_cold,
the step at which the halved ff_cold decks had run through, and the least
of the table at a corner it does not list. A deck that still stops is not
run again on its own. The whole sequence stops and runs again from the code
fits at half the corner's step, so that the ring always runs at the code
that its fit chose. A fit that the oscillator bench's own retry ran at half
the step counts as stopped too, which is read back from the fit's deck. The
band ends keep the oscillator bench's step, because they only choose the
band. At ss_hot the code fit that had stopped at 3.4 ps (band 3, C = 12,
F = 50, 58 and 66) ran through at 3.3 ps in 17.6 CPU s.

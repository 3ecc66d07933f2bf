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
run itself measures, so the count of wrong decisions stays correct, but at
N = 24 no decision at ff_cold tested a slow ring. The fix is to run every
deck of a corner, code fits included, at one step that the corner's decks
all survive, rather than halving a single deck: a limit of 1.7 ps at
ff_cold, or a rerun of the whole target at half the step once any of its
decks stalls. It is not made yet, and the ff_cold decision figures should
be read with this in mind.

# One-pulse deck stopped at 3 GHz on its time step

The one-pulse deck at the 3.0 GHz codes (tt, band 3, C = 26, F = 85) first
took 50 steps a ring cycle, 6.7 ps, and stopped on "timestep too small" at
1.78 ns, on node xbias.pd_b, just after the first reference edge had passed
the kit buffer and ref_buf. Limits of 5.0 and 4.5 ps stopped at the same
edge (1.71 and 1.78 ns), and 3.4 ps ran through. The deck at 6.0 GHz takes
3.3 ps anyway and never stopped.

Every deck of the ring bench, and the code fits it takes its codes from,
now steps at the lesser of 1/50 of the ring period and 3.4 ps. The fits
share the step of the one-pulse decks because trap reads a ring's frequency
low by about 3.5 (step / period)^2, and a step that differed between the
two would move the ring by several fine steps between the code fit and the
decision runs. At 3.0 GHz the limit costs about twice the steps a cycle.
The step is now one per corner for every deck (note "Half-step reruns
moved the ring at ff_cold").

# Oscillator bench stopped on "timestep too small"

The first oscillator runs stopped with "timestep too small" on nodes that
hardly move, with a step limit above about 3 ps, with the trap and the gear
methods and with either matrix solver. Power-down was moved onto the
segment gates, so the header has no series node, and the step was held at
2 ps, which made the bench four to five times slower than its budget.

The stop comes back at larger steps in two places. In the first few
picoseconds after the kicked start with uic the loads charge from 0 V, so
the power-down source now carries breakpoints every 2 ps over the first
200 ps. Elsewhere, steps above about 3 ps still stopped now and then, and
rshunt = 1 GΩ on every node removed those seen at tt. A run that stops
anyway is run again with half the step, twice at most, and the bench says
so on stderr.

Starting from the operating point with the kick held was tried and
dropped: at some codes it needs gmin stepping, and ngspice then warns of a
singular matrix, which the shared run procedure treats as a failure. KLU
gave the same warning at ss_hot.

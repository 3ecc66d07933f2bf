# Oscillator bench stopped on "timestep too small"

The first oscillator runs stopped with "timestep too small" on nodes that
hardly move: the source node between a series power-down switch and the
header segments, a static node of the power-down inverter, stack nodes in
the output buffer and internal nodes of the varactors. It happened with a
step limit above about 3 ps, with the trap and the gear methods, with
either matrix solver and with looser tolerances, and whether the run
started from the operating point or from a kicked state.

Two changes made every run complete. Power-down now acts on the segment
gates, so the header has no series node. The bench starts each run from a
kicked state with uic and holds the step at 2 ps. The fixed step makes the
bench slower than its budget (see the osc bench's cpu_s figure).

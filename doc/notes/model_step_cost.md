# Cost of the phase-domain deck per reference cycle

The model bench simulates 1.17 million reference cycles per corner (four 1 ms ramps, six calibrations and 1,008 ratio changes), so its cost is set by the time points per cycle and the cost of a point. Table 1 lists the decks tried, each at tt with the typed first-ring figures.

| Deck | Points per cycle | CPU per cycle |
|------|------------------|---------------|
| reference pulse with 1 ps edges, one-shot of XSPICE gates and DAC windows, ring only | 52 | 1.3 ms |
| same, reference pulse with 100 ps edges, no one-shot | 23 | 0.35 ms |
| triangle reference with one corner per edge, pull on the edge's time point, ring only | 9.2 | 0.24 ms |
| same with the logic in Icarus through d_cosim | 10.7 | 1.2 ms |
| same with the logic in Verilator through d_cosim | 9.4 | 0.52 ms |

After every breakpoint ngspice restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint, and grows it by at most a factor of two a point. A pulse edge is a pair of breakpoints one ramp apart, so each edge restarted the step at a tenth of the ramp and cost 12 to 15 points, and every window of the one-shot added its own pair. The reference input of the ring is therefore a triangle whose only corners are the edges, the model reads the reference's level from time, and the pull is taken as one jump on the first point after the rising edge, at the phase held on the edge itself. The one-shot is gone, because the edge's own time point is the window. The clock, sampler and divider outputs reach the logic through bridges whose events add no time point.

A reference source with a corner on the rising edges only cut the points to 5.0 a cycle and the CPU by 30% (3,000 cycles of calibration, 1.79 against 2.54 s), but it is not used. Without a time point on the falling edge, a div_i crossing up to one step before that edge reaches the logic after it, so the falling capture of the cycle count would no longer see the order of the circuit, and the period split would switch inside a step.

The logic costs more than the ring. Icarus through d_cosim took 0.8 ms a cycle, Verilator 0.3 ms, so the logic runs as a Verilator library built by vlnggen. The whole bench at tt (1.17 million cycles) took 707 to 793 CPU s in three runs, 0.60 to 0.68 ms a cycle on a machine loaded with other runs, against about 240 s in architecture Table 4 (7 minutes including about 3 for the block fits). The four ramps alone are 1,000,000 cycles. The bench prints its cycles and CPU per cycle beside its figures.

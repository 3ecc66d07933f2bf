# One hold pulse moved the decisions and the null

To save CPU time the decision runs of the ring bench were cut to one pulse
at the hold phase before the dropped edge, instead of two pulses a
reference cycle apart. That pulse follows the edge before it by only a few
ring cycles, so its centre comes a different time after its source edge
than a pulse at the reference rate does, and the ring was held at a
different phase against the reference edges than it is in lock. The lag of
the dropped edge's sampler clock behind the pulse centre, which the bench
takes from the same runs, was read against that pulse as well.

At tt the lag read 5.58 ps at 3.0 GHz and 5.75 ps at 6.0 GHz, against
5.33 and 5.95 ps with two hold pulses. The null at the nominal devices
moved to -2.62 and -2.77 ps at N = 12 and -3.98 and -3.95 ps at N = 24,
against -0.95, -1.04, -2.72 and -2.71 ps, and the slow ring at N = 12 read
fast at both lock points, so decision_errors rose from 2 to 4 (signoff sim
ring, tt, schematic, 3.3 ps step). At ff_cold the same cut bench read
nulls of -1.65 and -1.74 ps at N = 12 and -1.25 and -1.23 ps at N = 24 and
decision_errors = 4, all with one hold pulse.

The decision runs hold the ring with two pulses again, so the dropped edge
follows a pulse that itself came a whole reference cycle after the one
before it. The ff_cold figures above are not from that bench.

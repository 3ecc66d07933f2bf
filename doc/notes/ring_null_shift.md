# Sampler null moved between ring bench runs at tt

The cut ring bench read the sampler null at the nominal devices at -2.62
and -2.77 ps at N = 12 and -3.98 and -3.95 ps at N = 24 (tt, schematic),
against -0.95, -1.04, -2.72 and -2.71 ps from the bench before the cut. The
slow ring at N = 12 then read fast at both lock points, and decision_errors
rose from 2 to 4. The lag of the dropped edge's sampler clock behind the
pulse centre at the reference rate read 5.58 ps at 3.0 GHz and 5.76 ps at
6.0 GHz, against 5.33 and 5.95 ps, which accounts for a quarter of a
picosecond. The decision runs held the ring within 0.0003 cycle of their
planned phases in both benches, and the lock points moved by under 0.5 ps.

Decision runs with one hold pulse and with two gave the same lags and the
same eight decisions at tt (signoff sim ring, tt, runs ring_tt and
ring_tt2), so the cut of the hold pulses is not the cause, though the bench
keeps two. What else changed is the step, 3.3 ps in every deck against 3.4
ps at 3.0 GHz and 3.33 ps at 6.0 GHz before, and the sweep with 2 dropped
edges against 4, which moves only the planning. The sampler resolves its
decision within a few steps, so the step is the likely cause, but no run at
a finer step has been made to show it. Until one is, the null is known to
about 2 ps, not to the 0.8 ps of its scan.

At ff_cold (1.65 ps) the nulls read -1.65 and -1.74 ps at N = 12 and -1.25
and -1.23 ps at N = 24, with decision_errors = 4, with one hold pulse.

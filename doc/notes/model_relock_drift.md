# Relock after a ramp lost at the first dropped pulse

In the model bench at ss_hot (CI run, and again with the crawl fix of
doc/notes/model_relock_crawl.md, signoff sim model, ss_hot, 2026-12-20)
all 48 changes to N = 24 after the ramp from 110 to -20 °C did not hold,
and every other change did. The N = 24 entry was left 24.1 MHz fast
(doc/notes/table_residual.md).

The trace of the change from N = 22 to 24 at arrival phase 3/8 shows the
cause. The pull (peak 0.133, slope 0.879) takes up 24 MHz, 0.096 cycle per
reference cycle, 0.11 cycle from its lock point, and locked rose 16 edges
after the request with the ring held there. In locked the tracker leaves
out one pulse in 16, and across it the ring runs unpulled for about two
reference cycles, which at 24 MHz walks it 0.19 cycle. That carried the
phase past the unstable point, and over the next five edges it moved to
the other lock point. The lock detector saw bb_pol change 24 edges after
lock, and the offset check that followed did not end within the 48-cycle
interval.

A ring held off its lock point by an offset x (cycles per reference cycle)
survives the dropped pulse while x / s + 2 x stays below the distance of
the unstable point, 0.25 - x (0.25 - k) / p, with slope s, peak p and knee
k = p / s. With the fitted pulls this puts the limit near 15 MHz (tt 14.8,
ss_hot 16.1, ff_cold 14.3). In the one-off runs of the third table
attempt at ss_hot, entries 17.6 MHz off held and those from 22.1 MHz did
not, so the estimate is a little low, but the limit is well inside the
lock range of 53 to 67 MHz.

The misses therefore follow the table residual, and only a smaller
residual closes them. The 10 MHz of architecture Table 1 leaves room for
the dropped pulse, but the calibrated offset of the sampler null alone is
11 MHz at ss_hot.

## Later run

In the CI run of 2026-12-21 with the pull's flat peaks and fitted fall (doc/notes/loop_pull_shape.md), every change after the ramps held at every corner, relock_drift 84, 84 and 80 ns at tt, ss_hot and ff_cold (model), with the N = 24 entry still 25.2 MHz from 6.0 GHz at ss_hot. How the new pull keeps the ring on its lock point after the first dropped pulse was not traced.

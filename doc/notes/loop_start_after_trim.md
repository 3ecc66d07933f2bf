# Loop bench first pulse after the sampler trim

## Cause

The loop bench places its first pulse 120 degrees after a rising p0 - n0 crossing of the run before it (closed_run::start_deg), a constant set when the lock points lay about 170 to 177 degrees from that crossing, so that the pulse met an error of about -0.14 to -0.17 ring cycle. The trim moved bb_clk to p0 through a copy of the pulse gate, about 40 ps before the pulse centre, and the lock points that the one-pulse response gives moved with the change of the pulse generator's loads. In the CI run of commit c1c0a7e (2026-12-21, schematic) the first pulse met +0.09, +0.19 and +0.05 ring cycle at tt, ss_hot and ff_cold (error_transistors_0). The loop locked at every corner and settle_error_pct read 6.5, 9.9 and 8.0 %, but from a smaller and opposite error than the one the bench was written to show.

## Fix

The start must follow the lock point that the bench already fits at the corner (fit_lock_phase of the pull fit) instead of a constant, with the planned -0.17 cycle taken from it. This is not yet made, and the item stands on the open list (loop-start-error).

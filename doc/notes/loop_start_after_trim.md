# Loop bench first pulse after the sampler trim

## Cause

The loop bench places its first pulse 120 degrees after a rising p0 - n0 crossing of the run before it (closed_run::start_deg), a constant set when the lock points lay about 170 to 177 degrees from that crossing, so that the pulse met an error of about -0.14 to -0.17 ring cycle. The trim moved bb_clk to p0 through a copy of the pulse gate, about 40 ps before the pulse centre, and the lock points that the one-pulse response gives moved with the change of the pulse generator's loads. In the CI run of commit c1c0a7e (2026-12-21, schematic) the first pulse met +0.09, +0.19 and +0.05 ring cycle at tt, ss_hot and ff_cold (error_transistors_0). The loop locked at every corner and settle_error_pct read 6.5, 9.9 and 8.0 %, but from a smaller and opposite error than the one the bench was written to show.

## Fix

The start now follows the lock point that the bench fits at the corner. The pull fit of the one-pulse response at the run's codes gives the lock point as a phase of the pulse centre (lock_phase), and the same sweep gives the sampler clock's mean offset from the pulse centre, so closed_run::transistors places the sampler clock edge at lock_phase - 0.17 cycle plus that offset after a rising p0 - n0 crossing of the run before (tests/closed_run.test, with the offset on either side of the centre). At tt the first pulse then met -0.183 cycle, the loop locked, and settling read 7.17 ns on transistors against 7.84 ns in the model, settle_error_pct 9.4 % (`signoff sim signoff/tileclock.toml loop --corner tt`, 2026-12-21, schematic, 25.7 CPU min with another whole CI run on the machine). The 0.013 cycle left is the distance between the one-pulse lock point and the closed loop's final phase.

# Pull shape: a flat peak, not a triangle

## Failure

The first run of the merged loop bench at tt (`signoff sim signoff/tileclock.toml loop --corner tt`, 2026-12-21, schematic and model) missed the agreement row: the transistors settled in 7.10 ns and the model in 8.57 ns, 20.8% apart against 20. The whole deck started at band 0, C 16, F 159 (5.9996 GHz free running), and its first pulse met an error of -0.177 ring cycle.

| Pulse | Transistors (ring cycles) | Model, triangle (ring cycles) |
|-------|---------------------------|-------------------------------|
| 0 | -0.1773 | -0.1773 |
| 1 | -0.0540 | -0.1170 |
| 2 | -0.0061 | -0.0136 |
| 3 | -0.0006 | -0.0016 |

From pulse 1 on, both take back the same share of the error per pulse (0.113 and 0.116 of it is left), so the slope at lock was right. The whole miss is the first pulse: the transistors took back 0.124 cycle and the model 0.060.

## Cause

The model's pull rose with the slope S at lock to the peak P and then fell in a straight line to zero at a quarter cycle, a triangle. The one-pulse response at the same codes (32 pulses, same corner) does not fall after its peak: it stays within 10% of it from about 0.1 to 0.2 cycle from lock and then falls steeply through its unstable zero, at about 2.3 cycles of pull per cycle of phase. At 0.177 cycle from lock the response advanced the ring by 0.104 cycle, and the triangle gave 0.064.

## Fix

The pull is now the least of three lines, g(e) = -sign(e) min(S |e|, P_side, K (1/4 - |e|)): the slope at lock, a flat peak of each side's own (the largest advance where the ring lags, the largest delay where it leads), and the fall K into the unstable zero, read like the slope by least squares at the unstable zeros (model/ring_phase.va, lib/tcl/ringfit.tcl). The typed parameters keep the triangle, with a fall that meets the peak where the slope does, and so does the logic testbench's real-number model, whose figures did not move (logic bench, 30 cases, worst relock 88 ns before and after).

The same response fitted the new way gives S 0.884, an advance of 0.106, a delay of 0.115 and a fall of 2.34. From the transistors' start the model then leaves -0.0734 after the first pulse and settles in 7.70 ns, 8.5% from the transistors (model run from the saved response, not a bench run). The bench runs of section 3 of doc/notes/loop_bench_merged.md are the recorded figures.

## What the model still leaves out

Even the response's own figure at 0.177 cycle, 0.104, is 16% under the 0.124 that the whole deck took back on its first pulse, so the whole deck pulls harder there than the one-pulse deck with its idle loads. The model places the unstable zero a quarter cycle from lock; the response at tt put one at 0.263 cycle and left the other between 0.187 and 0.31, with no pulse between.

# One-pulse analysis stopped at ss_hot

The one-pulse response fits a line to the ring's crossings between every
two events (pulses and dropped edges), leaving out the crossings from 0.25
cycle before an event to 0.75 cycle after it, and stops when a segment is
left with no crossing. At ss_hot, band 0, C 1, F 103 (6.0 GHz), the ring
bench's sweep at N = 24 stopped so between events 27 and 28 in the CI run
of 2026-12-20, and the agree bench's 32-pulse sweep at C 1, F 104 between
events 37 and 38 in a run before it.

## 1 Cause

Both failures were in the last segment, after the last event, and not
between two close events. The ring bench's sweep had the settling edge and
26 events, so segment 27 is the tail, and the agree bench's sweep had 36
events then. Every deck ended 2.2 ring cycles after its last source edge,
and the last event of a sweep is a dropped edge. At ss_hot the pulse path
puts the centre 0.68 cycle (113 ps) after its source edge at 6.0 GHz, so
only 1.5 cycles of ring followed the centre. The ring crossed 0.60 cycle
after it, inside the guard, and the next crossing fell after the end of
the run. Table 1 gives the tail of every sweep of the CI run, read from its
waves. A crossing clears the guard when it comes more than about 0.7 cycle
after the last sampler clock edge.

Table 1. Tail of the sweeps in the CI run, ring cycles.

| Corner | Sweep | Clock edge after source edge | Last crossing after clock edge |
|--------|-------|------------------------------|--------------------------------|
| tt | ring, N = 12 | 0.290 | 1.332 |
| tt | ring, N = 24 | 0.580 | 1.462 |
| tt | agree, C 5, F 118 | 0.580 | 0.909 |
| ss_hot | ring, N = 12 | 0.371 | 1.490 |
| ss_hot | ring, N = 24 | 0.742 | 0.536 |
| ss_hot | agree, C 1, F 104 | 0.742 | 1.378 |
| ff_cold | ring, N = 12 | 0.237 | 0.964 |
| ff_cold | ring, N = 24 | 0.473 | 1.480 |
| ff_cold | agree, C 8, F 141 | 0.473 | 1.416 |

Whether the tail held a clean crossing depended on where the ring's phase
happened to fall, so the same deck could pass at one code and stop at the
next.

## 2 Fix

Every deck now ends 150 ps and two ring cycles after its last source edge,
which leaves more than 1.25 cycles after the guard while a centre comes
less than 150 ps after its source edge (113 ps at the slowest, ss_hot). The events are placed so that every segment holds a whole cycle
between the guards. Each planned event comes at least two cycles after the
centre of the one before, and at least three after the settling edge. A
pulse that follows a dropped edge has a longer lag from its source edge, so
the planning moves it on by a cycle when the source edges would come less
than 1.9 cycles apart, and the deck refuses such a pair. The planning still
places each event from the ring's phase as pulled by the events before it.
The analysis keeps its guards, and a segment with no clean crossing still
stops it.

With the tail fixed, the ss_hot sweep at N = 24 ran through and showed a
second limit. Its pulses left a gap of 0.162 cycle between neighbouring
phases, against the bench's limit of 0.16, because the strong pull at
ss_hot (-0.165 to +0.100 cycle) bunches them. The CI run's sweep had the
same gap, read from its wave without the last edge. The bench now plans one
short run of pulses into every gap wider than the limit, on the sweep's
timeline and with its response, and joins their records to the sweep's. At
ss_hot one pulse at phase 0.091 filled the gap from 0.011 to 0.173. A gap
that the filled response still leaves over the limit stops the bench as
before. The model bench's 32-pulse sweep takes the same filling through
onepulse::response.

## 3 Runs

The ring bench at ss_hot (`signoff sim ring --corner ss_hot`, schematic,
run of 2026-12-20 after the fix, 773.7 CPU s) gave the figures in Table 2.
The seeds' least lock range sets the step ratio at both ratios.

Table 2. Ring bench at ss_hot after the fix (schematic).

| Figure | N = 12 | N = 24 |
|--------|--------|--------|
| codes (band, C, F) | 3, 12, 57 | 0, 1, 103 |
| fine step (MHz) | 0.648 | 1.416 |
| lock range, nominal (MHz) | 59.75 | 66.48 |
| least lock range of the five seeds (MHz) | 55.60 | 60.95 |
| step_ratio | 0.0117 | 0.0232 |
| sampler null, nominal (ps) | -1.57 | -3.85 |

The eight dropped-edge decisions gave decision_errors = 4, the ring two
codes slow reading fast at both ratios, as at tt.

The model bench's call, `onepulse::response 0 1 F -phases 32` at ss_hot
with the frequency measured, was run on its own for F = 103 and F = 104.
Each gave 32 records with a largest gap of 0.134 and 0.133 cycle, so no
pulse was added, and a lock range of 66.49 and 66.48 MHz, in 98 and 100
CPU s.

# Centring hop returns the ring to the lock point it left

The model bench with the centring logic of this revision fails every
calibration it runs. In signoff sim model at tt, ss_hot and ff_cold
(2026-12-21, model fitted at each corner, the stated sampler nulls of the
datasheet's section 9.2, 100 fs jitter) all six calibrations ended in
cal_fail at each corner, on cycles 26,752 to 45,973 at tt, 18,212 to 21,675
at ss_hot and 24,971 to 40,178 at ff_cold, so cal_errors read 16 and every
ratio change failed. Calibrations alone on the same deck, with no ratio
changes, were traced. Table 1 lists them.

| Corner, start | Entries stored | Ended |
|---|---|---|
| tt 25 °C, C = 0 | N = 12 and 14 | cal_fail on cycle 26,752, N = 16 lost four rounds |
| tt 25 °C, C = 45 | N = 12, 14 and 16 | cal_fail on cycle 30,061, N = 18 lost four rounds |
| ss_hot 110 °C, C = 0 | none | cal_fail on cycle 18,351, N = 12 lost four rounds |

In every round that was lost, the trim search at the first lock point ended
and the hop to the other lock point (CENTRE_HOP) was tried four times. Each
hop moved F out until bb_pol changed, and the ring was back on the lock
point it had left when F returned to the middle, so the fourth hop counted
as a loss of lock.

## Trace

Table 2 follows one hop at ss_hot, N = 12 (pull advance 0.100, delay 0.166,
slope 0.881, fall 3.49, lock points at 0.447 and 0.947, stage 2 crossing at
0.333 and 0.833). The ring left lock point a on its fast side.

| Edge | Phase (cycles, mod 1) | Where |
|---|---|---|
| 9,976 | 0.654 | a's delaying side, F past the edge |
| 9,977 | 0.680 | a's fall |
| 9,978 | 0.796 | past the unstable point at 0.697 |
| 9,979 | 0.072 | past stage 2's crossing (bb_pol changes) and lock point b |
| 9,980 to 9,982 | 0.139 to 0.181 | b's delaying side, still slipping |
| 9,983 | 0.306 | b's fall |
| 9,984 | 0.590 | past the unstable point at 0.197, back in a's basin |
| 9,986 on | 0.488 | on a, F at the middle |

bb_pol changed on edge 9,979, the sequencer saw it on edge 9,982 (the
sampler's 100 ps and the two-flop synchroniser), and the middle code reached
the ring on edge 9,984. The ring needs 0.37 cycle from stage 2's crossing to
the next unstable point, and it covered that in those five edges.

## Cause

The hop steps F a code every two cycles. A code just past the edge of the
lock range takes tens of cycles to slip (design review MR-10), so when the
ring leaves its lock point F has run on by 10 to 15 codes, 8 to 15 MHz over
the edge. Past the unstable point the other lock point's advancing pull
adds to that offset and carries the ring onto the other point's delaying
side within a cycle, and the offset over the edge then walks it through
that side's flat top in the five edges that bb_pol and the code take to
act. The logic testbench's ring model has a triangle pull, whose fall from
the peak is gentler, and did not show this.

## Trial

A copy of the logic outside the tree, with the hop stepping F every 8
cycles and HOP_TIMEOUT raised to 2,048, was run in calibrations alone (tt
from both ends at 25 °C and from C = 0 at -20 and 110 °C, ss_hot from both
ends at 110 °C and from C = 0 at -20 °C, ff_cold from both ends at -20 °C
and from C = 0 at 110 °C, seed 1) and in the whole model bench at each
corner. The calibrations alone all ended, in 36,494 to 51,654 cycles, and at
tt and ff_cold every row of the bench was met but centring at tt (1.31 MHz
against 1.3), as Table 3 shows. The tt bench run had the logic of this revision, the
ss_hot one the logic before its rows followed temperature during
calibration. At ss_hot three of
the bench's six calibrations at 110 °C failed on N = 24: every hop there
again came back to the lock point it had left, in four rounds.

| Bench figure (trial logic, model) | tt | ss_hot |
|---|---|---|
| cal_errors | 0 | 8 (start_top and both ramps down failed) |
| relock_ns, 1,008 changes | 80 | 192 (start_top's 504 changes after its failed calibration) |
| relock_drift_ns, 2,016 changes | 88 | not judged |
| centre_error_mhz | 1.31 | not printed (start_bottom alone: 1.44) |
| table_residual_mhz | 9.5 | not judged |

At ss_hot the pull is lopsided (advance 0.100, delay 0.166), so a ring fast
enough to leave its lock point runs 0.166 cycle a reference cycle over, and
past the unstable point the other lock point's advance adds 0.100. The ring
then lands 0.15 to 0.19 cycle onto the other point's delaying side, whose
flat top ends at 0.202, and crosses the next unstable point within the five
edges unless F is less than about 1 MHz past the edge. At N = 24 one fine
step is 1.4 MHz, so no scan of F can hop there reliably. In the trace of
one such hop (ss_hot, N = 24, 110 °C) the ring went from 0.167 to 0.514
and 0.632 in two edges past stage 2's crossing at 0.333, reached 0.677, and
crossed the unstable point at 0.697 on the fifth edge.

## Fix

The hop no longer waits for bb_pol. It moves the ring by a gap in
injection of known length, with F at a code whose drift is known from the
scans (CENTRE_HOP in the sequencer):

1. F is set to the slow edge that the fine scan found, where the free ring
   falls behind by the pull's advancing peak P_a each reference cycle,
   because that is the drift at which the lock range ends on that side.
2. Injection stops for the 4 edges after the code reaches the ring, so the
   ring runs 5 reference periods at that code and falls back 5 P_a.
3. F returns to the middle on the first pulse after the gap, and the lock
   window and bb_pol are judged in CENTRE_RETURN as after any return.

The landing only has to fall inside the other lock point's basin, within a
quarter cycle of it. Table 4 gives the landing, from the pull map of the
model's equations with the fitted pulls, starting from the stable point at
the middle code and counting a drift up to one code (0.006 cycle) past the
edge.

| Pull | Start (cycle) | Landing, gap of 3 / 4 / 5 edges (cycle) |
|---|---|---|
| tt (P_a 0.107, P_d 0.118) | +0.006 | -0.42 to -0.45 / -0.53 to -0.56 / -0.64 to -0.67 |
| ss_hot (P_a 0.100, P_d 0.166) | +0.037 | -0.36 to -0.39 / -0.46 to -0.49 / -0.56 to -0.60 |
| ff_cold (P_a 0.100, P_d 0.112) | +0.007 | -0.39 to -0.42 / -0.49 to -0.52 / -0.59 to -0.63 |
| logic testbench (0.112 both sides) | 0 | -0.45 to -0.47 / -0.56 to -0.59 / -0.67 to -0.71 |

The 4-edge gap lands within 0.07 cycle of the other lock point at every
corner. The slow edge is used because the advancing peak varies less
between corners (0.100 to 0.107) than the delaying one (0.112 to 0.166),
and the start at the middle code, which lies 0.037 cycle onto the delaying
side at ss_hot, then moves the landing toward the other lock point rather
than away from it. A hop that comes back to its own lock point is repeated
with a gap of 3 edges, then 5, then 4, before it counts as a loss.

The codes reach the ring two edges after the sequencer sets them, so
injection stops from the third edge of the hop, and F is sent back two
edges before the pulse that ends the gap. The gap and the return count
cycles with the hop's own timer. The ramp during calibration moves the
edges between the fine scans and the hop by up to a few codes, which moves
the landing by about 0.03 cycle a code.

Landings of the edge scans' slips were not used as a second way to reach
the other lock point. A scan's slip ends with F a code past the edge, so
where the ring lands depends on how long the slip took, and the hop would
still be needed whenever no scan landed there.

## Figures with the fix

The model bench was run with the hop at each corner, before the change of
the note "Centring stored the faster code of a middle between two" to the
stored code
(`signoff sim model --corner ss_hot`, then tt, then ff_cold, 2026-12-21,
model fitted at each corner, stated sampler nulls, 100 fs jitter). Every
calibration of the six runs a corner ended, with every entry stored, on
cycles 35,709 to 40,501. Table 5 lists the rows.

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| cal_errors | 0 | 0 | 0 |
| relock_ns, 1,008 changes | 80 | 80 | 84 |
| relock_drift_ns, 2,016 changes | 88 | 84 | 84 |
| slips_n12 / slips_n24 | 0 / 0 | 0 / 0 | 0 / 0 |
| headroom_steps | 931 | 213 | 671 |
| table_residual_mhz | 8.5 | 20.9 | 7.4 |
| centre_error_mhz | 1.31 | 1.44 | 1.10 |
| trim_margin_codes | 51 | 34 | 44 |
| CPU (s), whole bench | 655 | 723 | 778 |

The ss_hot calibrations at 110 °C, which failed on N = 24 in three of six
runs with the trial hop, all ended. The centring row still missed at tt and
ss_hot, on the N = 24 entry, by less than one fine step (1.4 MHz there),
and the table residual missed at ss_hot. Neither came from the hop, which
only chooses where the second trim search runs. The centring miss was
traced to the stored code and is fixed in the note named above, and the
runs after that fix ended every calibration as well.

The logic testbench passed every case with the hop alone (`signoff sim
logic`, 2026-12-21, real-number model, 34 cases), with cold starts of
30,716 to 37,384 cycles, every entry within 0.75 MHz of its centre, and the
calibration under the 1 ms ramp ending after 105,593 cycles with 28
centrings restarted.


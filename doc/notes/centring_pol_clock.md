# Centring after the polarity sampler's own clock

Once the stage 2 sampler had its own clock (note "Polarity sampler moved by
the trim"), the model bench missed the centring row at ss_hot and ff_cold:
1.61 and 1.49 MHz against 1.3, with 0.88 at tt, and every entry but one
lay on the slow side of its lock range's centre (`signoff sim model`,
2026-12-22, commit 33fccc3, model fitted on the schematic).

## Cause

The centring stored a middle that falls between two codes as the slower
code. That rule rested on bb_pol changing at the slow edge as soon as the
ring reached the pull's peak, because stage 2's crossing then lay 0.11 to
0.14 cycle before each lock point. With its own clock the stage 2 sampler
reads bb_pol's flips about 43 ps, a quarter of the ring cycle, before each
lock point, beside the pull's unstable points. At either edge bb_pol now
changes only once the ring nears the unstable point, and past the slow
edge the ring takes longer to get there.

A copy of the logic that printed the edges the scans found (not kept) ran
the two cold starts of the same bench at ss_hot. Against the fractional
codes of the model's lock range edges at the stored band and C, the scans
found the slow edge 1.0 to 2.0 codes past it and the fast edge 0.2 to 1.4
codes past it, so the mean of the edges lay 0.25 to 0.75 code on the slow
side, and the slower code of an odd middle added half a code more.

## Fix

A middle between two codes is stored as the faster code, the rounded-down
mean of the edges. The trims are still searched at both codes and their
mean stored.

## Figures

The model bench in the CI run of commit 2aafbff (2026-12-22, fits from the
schematic, model) gave a centre error of 0.52, 0.98 and
0.53 MHz at tt, ss_hot and ff_cold, relock_ns 88, 84 and 64 and
relock_drift_ns 80, 76 and 76, with cal_errors 0 and no slip. The logic
testbench's worst entry moved from 1.07 to 0.75 MHz (`signoff sim logic`,
2026-12-22, real-number model, all 34 cases passed).

The table residual at ss_hot rose from 9.39 to 10.44 MHz against 10, with
5.63 at tt and 7.12 at ff_cold. The slower code had met that row only by
leaving every entry up to 1.6 MHz slow of its middle; at ss_hot the middle
itself lies 8.6 MHz above N f_ref (pull peaks 0.099 and 0.168 of a cycle),
so the row stays on the open list with the reason of the note "Table
residual after a full ramp".

# Centring stored the faster code of a middle between two

With the hop by a gap in injection, every calibration of the model bench
ended, but the centring row missed at tt and ss_hot (`signoff sim model
--corner tt` and `--corner ss_hot`, 2026-12-21, model fitted at each
corner). The worst entry was N = 24, at +1.31 MHz at tt and +1.44 MHz at
ss_hot against 1.3, and 24 of the 28 entries of the two cold starts at those
corners lay on the fast side of their lock range's centre.

## Cause

The middle is the mean of the two edges found by the fine scans, and a
middle that falls between two codes was stored as the lower code, which is
the faster one. The mean itself also lies on the fast side, because the two
edges are not seen alike. Stage 2's crossing lies 0.11 to 0.14 cycle before
each lock point, on the side to which a slow ring falls back, so at the slow
edge bb_pol changes as soon as the ring reaches the pull's flat peak, well
before it slips. At the fast edge the ring has to cross the flat peak and
the unstable point before bb_pol changes. By this geometry a scan that
dwells 32 cycles a code sees the slow edge sooner than the fast one, and
the mean of the edges lies on the fast side; the edges themselves were not
traced. At N = 24 one fine step is about 1.4 MHz, so the two effects
together took the stored code about a step from the centre.

## Fix

A middle between two codes is stored as the slower code. The trims are
still searched at both codes and their mean is stored. The middle that the
shadow update compares between checks keeps the lower code, so the rounding
moves no other row.

## Figures

Table 1 lists the bench's worst centre error and the spread of the cold
starts' entries, before the fix (the runs of the note on the centring hop)
and after it (`signoff sim model --corner ss_hot`, tt and ff_cold,
2026-12-21, model fitted at each corner).

| Corner | Before, worst (MHz) | Before, entries (MHz) | After, worst (MHz) | After, entries (MHz) |
|---|---|---|---|---|
| tt | 1.31 | -0.35 to +1.31 | 0.77 | -0.62 to +0.77 |
| ss_hot | 1.44 | -0.25 to +1.44 | 0.42 | -0.42 to +0.39 |
| ff_cold | 1.10 | -0.10 to +1.10 | 1.00 | -1.00 to +0.05 |

The logic testbench's ring has equal peaks on both sides and its own
crossing, and there the change moved the worst entry of the cold starts
from 0.75 to 1.07 MHz (fast-cold fit) and the worst entry after the
calibration under the ramp from 10.8 to 12.8 MHz (`signoff sim logic`,
2026-12-21, real-number model, every case passed). The model bench, whose
pull is fitted to the one-pulse response, judges the row.

The other rows of the bench moved little: relock_ns read 84, 80 and 84 ns
and relock_drift_ns 84, 80 and 84 ns at tt, ss_hot and ff_cold, and the
table residual 5.6, 18.8 and 9.2 MHz, against 8.5, 20.9 and 7.4 before.


The stage 2 sampler's own clock later moved bb_pol's flips beside the
pull's unstable points, and the rule was reversed (note "Centring after the
polarity sampler's own clock").

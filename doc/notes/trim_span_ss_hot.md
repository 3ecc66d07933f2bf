# Sampler trim near the end of its span at ss_hot

The centring stores each entry at the middle of its lock range, and the trim
search then puts the timing sampler's decision on the phase at which the ring
sits there. In the model runs of the note on the centring hop (calibrations
alone, trial copy of the logic with a slower hop, stated nulls of the
datasheet's section 9.2, trim of 0.5 ps a code about 32) the stored trims
were the following.

| Corner | Trims over all entries and both lock points | Least distance from 0 or 63 |
|---|---|---|
| tt, 25, -20 and 110 °C | 41 to 44 | 19 |
| ss_hot, 110 and -20 °C | 52 to 62 | 1 |
| ff_cold, -20 and 110 °C | 36 to 42 | 21 |

## Cause

At ss_hot the pull is lopsided: it advances a slow ring by at most 0.100 cycle
a pulse and delays a fast one by up to 0.166. The centre of the lock range
lies (0.166 - 0.100) / 2 x 250 MHz = 8.25 MHz above N f_ref, and a ring
held there needs a delay of 0.033 cycle on every pulse, which the pull's
slope of 0.881 gives 0.0375 cycle after its stable zero. That is 12.5 ps at
3.0 GHz and 6.2 ps at 6.0 GHz. The trim must carry the ring bench's null
(-1.57 ps at N = 12) and this offset, and the N = 12 entry, stored 8.73 MHz
above 3.0 GHz, needed 29 to 30 of the 31 codes above the nominal one. A
sampler whose null lies 1 ps later than the nominal devices' would leave the
span, and calibration then fails on the trim search's rule that both end
codes must disagree. The stated mismatch spreads the null over 9 ps (design
review MR-1).

## Fix

Not made here. The trim's span must cover the null over the seeds plus the
centring offset (P_d - P_a) / (2 S N f_ref) at the slow corner, about 16 ps
at N = 12 before mismatch, so either the step, the code width or the
nominal code has to change in the sampler's trim circuit. If the ring
bench's trim scan comes to read the null at the lock range's centre rather
than at the pull's stable zero, the model must take it against that point.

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

The trim is now 7 bits wide (TRIM_BITS = 7), with the nominal code 64 and
the same step, which the circuit has at 0.39 to 0.43 ps a code, so it
reaches about 25 to 28 ps either side of the untrimmed null against the
16 ps that the slow corner needs at N = 12 before mismatch. The width is carried through the logic, the
registers (TABLE_TRIM and TRIM reset to 0x4040 and 0x0040), the logic
testbench's sampler model, the model's trim pins and its nominal code. The
trim search is unchanged: it judges both end codes first and bisects, so it
takes one more halving and does not depend on the direction in which a
higher code moves the null, which the sampler's trim circuit has still to
confirm.

## Figures with the fix

The stored trims of the model bench with the 7-bit trim, the new hop and
the slower code stored for a middle between two (`signoff sim model
--corner ss_hot`, tt and ff_cold, 2026-12-21, model fitted at each corner,
stated nulls, 0.5 ps a code about 64) were the following, over every
calibration of the six runs a corner.

| Corner | Trims over all entries and both lock points | Least distance from 0 or 127 |
|---|---|---|
| tt | 72 to 76 | 51 |
| ss_hot | 85 to 94 | 33 |
| ff_cold | 72 to 83 | 44 |

The ss_hot trims sit 30 codes above the nominal one at N = 12, as before,
and now leave 33 codes, about 16 ps, before the end of the span. The runs
before the change to the stored code gave the same ranges, with 73 at the
bottom at ff_cold. The spread of the null over mismatch seeds was not run
with this trim.


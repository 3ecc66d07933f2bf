# Centring: an edge measured across a coarse roll

## Failure

In the first logic bench run with the centring (cold_start_tt_bottom, typical fit, 25 °C), the N = 12 entry was stored at x = 112 C + F = 3,029 against a lock range centred at x = 3,027.7 in the real-number model, and its trims left both nulls 1.5 ps from the lock point, 1.0 MHz of held offset at 3.0 GHz. Every other entry lay within 0.6 of a code of its centre.

## Cause

At N = 12 the lock range spans about 108 fine codes. The dwell ended at F = 18, so the scan down passed F = 0 and rolled C with the learned coarse equivalent, 111 against the model's 112. The down edge was therefore measured one code off, and the middle half a code off. The rest of the error was the detection of the two edges within the 32-cycle dwells, 0.8 of a code apart in this case.

## Fix

The centring starts from a base moved one coarse step over when the dwell's F lies below 39 or above 150, so both scans of a 108-code range stay within one coarse code for most bases. The same run then stored x = 3,028 (0.58 MHz from the centre), and every entry of the six cold starts lay within 0.92 MHz (logic bench, one run). A base between 25 and 53, or the same span at the top, can still need a roll at N = 12, and then the equivalent's error of about one code enters one edge.

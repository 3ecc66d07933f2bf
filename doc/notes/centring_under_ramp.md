# Centring under the 1 ms temperature ramp

## Failure

With the ramp from -20 °C running through calibration (logic bench, case ramp_during_calibration, typical fit), calibration ended in cal_fail at the N = 20 entry, after 16 restarted centrings. The sequencer failed in its return to the middle code after a hop, because four hops in a row left the ring on the lock point it started from.

## Cause

At the ramp's rate the ring moves about 1.3 fine codes a microsecond at both 3.0 and 6.0 GHz, so every centring, which spans 10 to 14 µs, sees its first edge move by more than one code and restarts, and at most four run for each ratio. The hop jumped F to one code past an edge stored at the start of the centring. By then the ramp had moved the edges, so one jump landed inside the lock range and the other far past it, where the ring slipped a whole cycle before the synchronised bb_pol brought F back.

## Fix

The hop now scans out from the middle, a code every two cycles, until bb_pol changes, which finds the edge wherever the ramp has moved it, and four failed hops count as one loss of lock rather than a failure. With it the calibration under the ramp passed, restarting 28 centrings in 106,331 cycles and ending at 35 °C (logic bench, one run).

## Stale table

The table that this calibration left was stale. At the temperature where calibration ended (32.4 °C), the entries lay 7 to 213 MHz below their targets in the real-number model (`signoff sim signoff/tileclock.toml logic`, 2026-12-21, before the fix), because the shadow update ran only in locked and the calibration takes about 420 µs under the ramp.

The calibrated rows now follow temperature during calibration (datasheet section 4). Each check of the first edge in a centring gives the middle of the lock range at that time, and the moves between checks go to the shadow update with the ratio being centred as source. From a row's store to the first check of the next row, the stored row is the source and steps at the rate its own checks measured. The dwell's code is not used, because it lies on the null. A first version took the dwell's code as the reference and moved the N = 12 entry of cold_start_tt_bottom 2.4 MHz off its centre at constant temperature, since the dwell ended two codes from the middle.

## Figures

The table lists each entry's distance from its target at the end of calibration, before the fix (calibration ended at 32.4 °C) and after it (34.4 °C), both from `signoff sim signoff/tileclock.toml logic` of 2026-12-21 (Verilator, real-number model, typical fit, ramp from -20 °C).

| N | 12 | 14 | 16 | 18 | 20 | 22 | 24 |
|---|----|----|----|----|----|----|----|
| Before, MHz | -213 | -200 | -182 | -177 | -132 | -76 | -7 |
| After, MHz | -11.6 | -13.0 | -13.9 | -10.1 | -9.9 | -8.9 | -6.7 |

After calibration every ratio relocked without the offset check, within 64 ns. The same case run alone (`+case=ramp_during_calibration`, the same day) left every entry within 9.0 MHz. Every cold start still stored its entries within 0.75 MHz of the centre, and its calibration length moved by 12 cycles.

## Miss

The 10 MHz table residual is not met under the ramp. The worst entry lies 13.9 MHz off in the sign-off run, and every entry lags in the same direction, most at N = 12 to 16, which sit through all six later gaps. The case therefore passes on the relock of every ratio and on entries within 35 MHz, the offset that the offset check brings in (case entry_35mhz_off), and prints the worst entry against the 10 MHz budget. The lag was not traced further. The gap's rate is that of the row before, and the shadow update's own gain error over a full ramp reaches 4.8 MHz in locked (case relock_after_ramp).

With the band bottoms counted over four windows (note "Table residual after a full ramp"), every row calibrates 9,216 cycles later, about 4.8 °C further along the ramp. The case then took 113,905 cycles and ended at 39.2 °C, and its worst entry lay 16.5 MHz off (N = 16), against 12.8 MHz at 35.7 °C in the same bench just before the change (the logic bench's script on the revision before, `signoff sim logic` after it, 2026-12-21). The entries still lag in one direction, and the miss stands.

# Centring under the 1 ms temperature ramp

## Failure

With the ramp from -20 °C running through calibration (logic bench, case ramp_during_calibration, typical fit), calibration ended in cal_fail at the N = 20 entry, after 16 restarted centrings. The sequencer failed in its return to the middle code after a hop, because four hops in a row left the ring on the lock point it started from.

## Cause

At the ramp's rate the ring moves about 1.3 fine codes a microsecond at both 3.0 and 6.0 GHz, so every centring, which spans 10 to 14 µs, sees its first edge move by more than one code and restarts, and at most four run for each ratio. The hop jumped F to one code past an edge stored at the start of the centring. By then the ramp had moved the edges, so one jump landed inside the lock range and the other far past it, where the ring slipped a whole cycle before the synchronised bb_pol brought F back.

## Fix

The hop now scans out from the middle, a code every two cycles, until bb_pol changes, which finds the edge wherever the ramp has moved it, and four failed hops count as one loss of lock rather than a failure. With it the calibration under the ramp passed, restarting 28 centrings in 106,331 cycles and ending at 35 °C (logic bench, one run).

## Left open

The table that this calibration leaves is stale: at the ramp's temperature the entries lay 12 to 227 MHz below their targets, because the shadow update runs only in locked, not between the entries of a calibration, and the calibration itself takes 425 µs under the ramp. The tile locks at the requested ratio, and a change to another ratio then relies on the offset check and the code search. Centring every ratio to 1.3 MHz while the ramp moves it by 1.3 MHz a microsecond is not possible with scans of this length. Running the shadow update during calibration is not built.

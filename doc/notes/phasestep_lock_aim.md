# Phase step taken before the loop had locked

The first phase step at tt (band 2, C 5, F 118, N = 24, step of 0.125 ring cycle at the third reference edge) stopped on its own lock check. The first pulse had been aimed 173 degrees after a rising p0 - n0 crossing, the loop bench's second lock point less the 7 degrees by which the enabled pulse generator delays the pulse. The loop then locked 0.045 ring cycle (16 degrees) earlier, so the pulse before the step still moved the phase by 0.038 ring cycle, and that pulse was the reference against which every error after the step was read. Its residual of about 0.008 ring cycle is close to the 1% band itself.

The same run shows how fast the pulse pulls. Read ahead of each pulse, the error went from 0.045 to 0.008 at the next pulse, and after the step from 0.125 to 0.012 and then to under 0.0001. The lock point read in the loop bench's way, across the pulse, was 169 degrees, not the 177.7 of the loop bench's own codes.

The step bench now aims the first pulse at 157 degrees and steps at the fourth reference edge, with six reference cycles in all as before, so three pulses come before the step. A miss of 0.1 ring cycle at the first pulse then leaves well under 0.001 at the reference pulse. The lock check fails a run in which the last pulse before the step still moves the phase by more than 0.01 ring cycle.

## Lock before the step

At 50 time points per ring cycle the typical run (aimed at 157 degrees, three pulses before the step) placed its first pulse 0.037 ring cycle from the lock point, and the last pulse before the step still moved the phase by 0.0058 ring cycle. The errors after the step fell from 0.128 to 0.0078 and then stayed near 0.0011 to 0.0018 instead of decaying, which is the residual of the reference pulse itself, and the step read 3.64 ns. The lock point at that time step lay near 170 degrees. The bench now aims there, steps at the fifth reference edge after four pulses in lock, and fails a run whose last pulse before the step moves the phase by more than 0.005 ring cycle. Six reference cycles in all leave three pulses from the step on.

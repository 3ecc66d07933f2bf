# Loop at ff_cold paid for a failed closed run

With the whole logic in d_cosim and 14 reference cycles, the closed loop at ff_cold again stopped on a collapsed step at the full step and passed at half the step, as in every earlier ff_cold run. This time the failed run went most of the way before it stopped, so the closed loop took 2,014 CPU s against 1,118 s for both runs at 13 cycles an hour earlier, and the bench 36.4 CPU minutes. Only the half-step run gives figures, so the closed loop at ff_cold now starts at half the step (loop::half_step_corners) and keeps the rerun for a second collapse. The next ff_cold run took 1,204 CPU s for the closed loop and 22.7 CPU minutes in all (signoff sim, loop, ff_cold), with the same figures as the run before it (locked 1, settle 8.0 ns, 1.161 mW).

The closed loop at ff_cold now starts at 70 points a ring cycle, as the phase step bench runs, and keeps the rerun at half the planned step (note "Loop bench cost").

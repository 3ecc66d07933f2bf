# Loop start at ff_cold stops at 34 ps

At ff_cold the loop bench stopped on "Timestep too small" at 34 ps, during the start from uic, in both of its sign-off runs: once in the closed loop and once in the run before the first pulse. The failed closed-loop deck, rerun five times outside the sign-off command with the same image and models, passed that point every time. The accepted time points of the failed run and of a passing rerun differ from the second point on (0.105 ps against 0.054 ps), while the deck and the log up to the abort are identical. The most likely cause is the time at which the Icarus side of d_cosim delivers its first outputs, which is not fixed from run to run. That time decides when the DAC bridges first move the kit cells on the code lines and on inj_en.

This is open. A start that does not depend on the first d_cosim outputs (for example every kit cell input held by .ic at its level, or the logic held off the analog nets until the ring has started) has not been tried.

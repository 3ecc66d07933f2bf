# Loop start depends on d_cosim timing

The closed loop at ff_cold stopped on "Timestep too small" at 34 ps, during the start from uic, in one sign-off run. The same deck, rerun five times outside the sign-off command, passed that point every time. The accepted time points of the failed run and of a passing rerun differ from the second point on (0.105 ps against 0.054 ps), while the deck, the image and the log up to the abort are identical. The most likely cause is the time at which the Icarus side of d_cosim delivers its first outputs, which is not fixed from run to run. That time decides when the DAC bridges first move the kit cells on the code lines and on inj_en.

This is open. The run before the first pulse, the tt run and the ss_hot run started normally. A start that does not depend on the first d_cosim outputs (for example every kit cell input held by .ic at its level, or the cosim outputs checked against the preset before the ring is released) has not been tried.

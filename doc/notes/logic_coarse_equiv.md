# Coarse equivalent learned too early

Calibration learned the fine steps per coarse step before the tracker had
converged on the first entry, and read 103 against the model's 112. A
rollover with that figure lands 9 fine steps off, about 14 MHz at
6.0 GHz, most of the half lock range. The dwell after each entry now waits
until the tracker has stepped both up and down after at least 256 cycles,
and only then takes the coarse step and the second dwell. A learned figure
outside 96 to 127 is rejected and 112 stays.

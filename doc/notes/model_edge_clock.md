# Relock lost when the logic's clock followed the ring model's time points

The first deck without breakpoints on the reference edges took the logic's clock from the ring model's clock output through an adc_bridge. That output turns on the first time point after each edge, so the clock reached the logic up to one step (1 ns) late, and the codes that the logic loads at a ratio change reached the ring up to 1 ns late as well. A change of 1 to 3 GHz then moved the ring's phase at the first pulse by up to three ring cycles, a different amount at every change, so the arrival phases no longer matched the old deck's. In the model bench at tt (typed first-ring figures) 97 of the 336 changes after the ramp from 110 to -20 °C and one change of the start runs did not hold lock, against none in the old deck, and table_residual_mhz read 19.3. The trace of the failing start-run change (N = 12 to 16 at phase 0) showed the ring arriving at 0.247 cycle from the lock point, where the pull is near zero, and crawling away for 15 cycles, the case of the note on the relock crawl.

Part of that count may come from the choice between two calibrated codes of the same frequency that the note on the model's step cost describes, which was found later. The late codes are a model error in their own right, whatever share of the failures they caused.

The logic's clock now comes from an XSPICE d_source that reads the edge times from a file written with the deck, so every clock edge falls exactly 20 ps after its reference edge without an analog time point, and the codes reach the ring 26 ps after the edge as before. Only div_i still turns on the ring model's time points.

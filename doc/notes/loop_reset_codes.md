# Loop started at the reset codes

The tracking top holds its bank codes at the compile-time reset values (C 23, F 95) until two reference cycles after reset release, and only then loads the preset from its plusargs. In the closed loop that meant about four reference cycles with the ring near 4 GHz instead of 6.0 GHz, so the phase at the first pulse was unknown and the free run could not predict it. The loop bench therefore compiles a small top around tileclock_track whose reset codes equal the preset (defparam on the tracker and the code spreader), and the ring sees the preset codes from its first step. The tracker in rtl/bb_track.sv still resets to FINE_RESET and COARSE_RESET, so the wrapper stays.

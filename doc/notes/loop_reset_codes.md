# Loop started at the reset codes

The tracking top holds its bank codes at the compile-time reset values (C 23, F 95) until two reference cycles after reset release, and only then loads the preset from its plusargs. In the closed loop that meant about four reference cycles with the ring near 4 GHz instead of 6.0 GHz, so the phase at the first pulse was unknown and the free run could not predict it. The loop bench therefore compiles a small top around tileclock_track whose reset codes equal the preset (defparam on the tracker and the code spreader), and the ring sees the preset codes from its first step. The tracker in rtl/bb_track.sv still resets to FINE_RESET and COARSE_RESET, so the wrapper stays.

The loop bench now runs the whole logic (tileclock_logic) in d_cosim from its preset start (datasheet section 5.1), which sets the tracker's and the spreader's reset codes to the preset entry and holds injection on through reset. The bench's d_cosim top (benches/loop/loop_logic.sv) passes the preset as parameters, and tileclock_track and its wrapper were removed. Writing the preset over APB was not taken. TABLE_ENTRY is read-only, and the reset synchroniser, three register writes and the relock's code settling would put about 11 reference cycles of the whole deck before the first pulse, in both the run before it and the closed loop, which would nearly double the closed loop's cost.

# Switch hung on a dead ring after reset

With a dead ring, the output switch stayed on the ring side after reset
until calibration failed about 25 µs later, because a glitch-free switch
releases the outgoing clock only on that clock's edges. The tile had no
clock for that time. The sequencer's wake step now waits 12 cycles for
ref_selected and raises park if it does not come back, which clears the
ring side at once (logic testbench, case cal_fail_dead_ring).

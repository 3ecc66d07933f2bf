# Pulse train locked the ring in the one-pulse sweep

The first one-pulse deck placed twelve pulses five ring cycles apart, each
a twelfth of a cycle later in the ring's free-running cycle than the one
before, to sweep the phase over one cycle in one transient. The pull of a
pulse reaches about 0.1 cycle either way, more than the step of 0.083, so
the ring locked to the pulse train after the second pulse. Every later
pulse met the ring at the same phase (0.070 cycle after its rising
crossing) and pulled it back by the same 0.091 cycle, and the sweep saw one
phase instead of twelve (scratch deck, tt, band 0, C = 16, F = 85,
6.0 GHz, ring with its loads, ref_buf, pulse_gen, inj_switch and the
samplers).

The sweep now steps the planned phase by the golden section (0.382 of a
cycle) from pulse to pulse, which is far outside the pull, so no train can
lock the ring. The phases the pulses actually meet are taken from the
ring's own crossings, not from the plan. At tt, 24 pulses every three
cycles left no gap wider than 0.08 cycle at 6.0 GHz. The runs at the lock
points, which must hit chosen phases, are planned on the ring's predicted
timeline with the measured response of the sweep, which places each pulse
within about 0.003 cycle of its target at the nominal devices.

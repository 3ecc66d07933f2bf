# d_cosim output delay

A first d_cosim deck showed every logic output reaching its analog net 1 ns after the clock edge that caused it, and the values of time 0 arriving at 1 ns, although both bridges had their delays set to 1 ps. The d_cosim model has an output delay of its own (parameter delay, 1 ns by default), which is applied to every change that the Icarus run reports. The fragment in benches/lib/track_cosim.tcl now sets delay=1p on the d_cosim model beside the bridge delays, and a code change now reaches its bank net 23 ps after the refclk edge that clocked it (schematic demonstration deck at tt, HB1xp67_ASAP7_75t_R into 0.5 fF).

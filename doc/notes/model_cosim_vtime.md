# d_cosim warnings after a millisecond

The model's ramp runs print "XSPICE time is behind vtime" a few hundred times once simulated time passes about 1.08 ms, and never before. d_cosim prints it when a time point is accepted at or before the time the co-simulator has reached. The Verilator library stops early on an output change and reports that change's time, and ngspice then accepts a point at exactly that time. Below about 1 ms the two times differ in the last bit in ngspice's favour, and above it they come out equal. In every warning of the tt run (1,057 over the four ramps) the two printed times were equal to 16 digits. model_deck::check_log therefore passes equal times and fails a run in which the accepted time is earlier than the co-simulator's, which would mean the logic ran ahead of a rejected step.

# Silent d_cosim failures

With a missing Icarus image, an unknown shared library or an Icarus run stopped by $fatal, ngspice still finished the transient and printed every measure, with the codes frozen at zero. d_cosim reports these cases only as text ("Unable to open input file", "Cannot open shared library", "mismatched XSPICE/co-simulator input counts", "FATAL"), none of which is an ngspice error marker. The top now echoes its preset at time 0, and track_cosim::check fails a run whose log lacks that echo or holds any of these lines. Every bench that uses the fragment must call it.

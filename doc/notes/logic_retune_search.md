# Offset check and retune search

The offset check first timed the sector turns of (bb_early, bb_pol) on
every cycle instead of at sector changes, so its figure grew with the
number of cycles between changes. A unit test of the check
(tests/rtl/tb_logic_parts.sv) caught it, and the timing is now taken only
at transitions.

A disturbance that ended in the middle of a retune search (a ring held
off and then released) left points from before the release in the chord
search, which then bracketed the wrong code and ended in the failed mode.
The search now starts again from the band ends after three probes or
after a count outside its bracket.

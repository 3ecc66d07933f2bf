# Seeded runs missed their lock points

The first seeded runs of the ring bench were planned on the timeline of the
nominal sweep, since every deck starts alike from the same kicked state.
The threshold offsets move the ring's free-running frequency, though: seed
1 ran at a period of 167.675 ps against 166.667 ps at the nominal devices
at the 6.0 GHz codes, and seed 2 at 330.46 ps against 333.34 ps at the
3.0 GHz codes (tt, schematic). Over the eight cycles before the first
planned pulse and the twenty that follow, 0.6% of a period builds up to
more than a tenth of a cycle, so the pulses meant to bracket each lock
point and the scans meant to straddle the sampler null landed elsewhere,
and each of the five seeded runs examined gave no null or no lock point.

Each seed now runs a short deck first, the same deck up to its first pulse,
which gives the seeded ring's own period, phase and pulse delay, and the
lock-point run is planned from it with the nominal response. A run whose
scan still lies wholly on one side of its null, or whose two pulses do not
bracket the lock point, is planned again around what it found, twice at
most. The short decks cost about 12 ring cycles each.

In make ring-mismatch the short deck also drops a reference edge five ring
cycles before its pulse. The free cycles between the two are the cycle
that the seed's trim scan replays, and the dropped edge times the seeded
sampler clock against its source edge (note "Sampler trim over the
mismatch seeds"). The deck now lasts about 16 ring cycles.

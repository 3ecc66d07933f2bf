# Fast cold corner landed low in its slowest band

With the earlier header the start-up rule picked band 3 at ff_cold, whose
middle code ran at 3.31 GHz, 13% under 3.8 GHz, because band 2 ran at
4.68 GHz. The least band overlap fell to 0.332 and the fine step at
6.0 GHz rose to 2.16 MHz (osc bench on the same script, ff_cold,
schematic).

The main header segment grew from 28 to 37 fins, which put band 3 at
3.84 GHz. The overlap still read 0.332 there (signoff sim osc, ff_cold),
because the coarse unit weighs more against the fine range at the fast
corner. The coarse unit went from 30 to 29 fins. Table 1 gives the result
(signoff sim osc, schematic).

| Corner | Least overlap | Fine step at 6.0 GHz (MHz) |
|---|---|---|
| tt | 0.391 | 1.62 |
| ss_hot | 0.424 | 1.42 |
| ff_cold | 0.353 | 1.80 |

# Fast cold corner lands low in its slowest band

At ff_cold the start-up rule picks band 3, whose middle code runs at
3.31 GHz, 13% under 3.8 GHz, because band 2 runs at 4.68 GHz. The ring is
then starved hard, the coarse units weigh more against the fine bank, and
the least band overlap falls to 0.332 with a fine step of 2.16 MHz at
6.0 GHz (osc bench run outside signoff on the same script, ff_cold,
schematic). Both miss, the overlap by 0.002 against its limit of one third.

This is open. The planned fix is a wider first header segment, so that
band 3 lands near 3.8 GHz at ff_cold with lighter starving, followed by a
rerun at all three corners.

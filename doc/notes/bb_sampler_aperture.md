# StrongARM sampler decided late

A PMOS-input StrongARM clocked directly from bb_clk nulled when the ring's
stage 0 crossing came 12 to 21 ps after the bb_clk edge, with injection off
(scratch one-pulse deck, tt, 6.05 GHz). The pair integrates while its drains
charge from vss, so the decision is taken well after the clock, and that
delay would move with the corner.

Each input now passes through an nmos_slvt hold switch that opens on the
falling edge of the inverted clock, and the StrongARM fires two gates later
on the held voltage. With injection off the null moved to within 0 to 4.6
ps of the bb_clk edge (same deck), and the StrongARM kickback lands on the
hold nodes instead of the ring.

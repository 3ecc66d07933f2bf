# Sampler clock placed at the pulse centre

With bb_clk taken from p2 through the replica gate, the sampler clock rose
4 to 5 ps before the pulse centre. On a reference edge with injection
dropped, the sampler then nulled 11 to 14 ps before the ring phase at
which a pulse gives zero correction (scratch locked runs at tt and ss_hot,
6 GHz, N = 24, every second edge dropped, on an earlier state of the ring
files), which would hold the tracked frequency several MHz off the centre
of the lock range. The zero-correction phase lies about 10 ps after
the pulse centre at 6 GHz, and the sampler decides 2 to 3 ps after its
clock edge.

The replica gate now takes p3, one stage after p2, and its two always-on
stack devices were doubled to bring the edge back by 1 ps at tt. The stage
2 load that the replica left was replaced by small inverters, so the pulse
width is unchanged (28.2 ps at tt, 38.2 ps at ss_hot and 22.4 ps at
ff_cold in the runs below). bb_clk now rises 7.3, 11.0 and 5.2 ps after
the pulse centre at the three corners.

The null error was measured at N = 24 on the schematic of the ring (ring_osc with
its banks, bias_pd and div2_tspc), ref_buf, pulse_gen, inj_switch and
bb_sampler, with the reference swept through the lock range and every
second edge dropped. The zero-correction phase is where the phase shift of
a pulse crosses zero, and the null is where bb_early XOR bb_pol flips on
the dropped edges. Both are taken as the ring's free crossing relative to
the bb_clk edge. Table 1 lists the results, with a negative error meaning
that the sampler nulls before the zero-correction phase.

Table 1. Null error on dropped edges (schematic, scratch decks vf3_tt,
vf3_ss and vf3_ff).

| Corner  | Ring at  | Zero correction | Sampler null | Error   | Limit |
|---------|----------|-----------------|--------------|---------|-------|
| tt      | 6.04 GHz | 3.2 ps          | 2.4 ps       | -0.8 ps | 1 ps  |
| ss_hot  | 5.93 GHz | 0.6 ps          | 2.2 ps       | +1.5 ps | 1 ps  |
| ff_cold | 5.98 GHz | 3.0 ps          | 2.1 ps       | -0.9 ps | 1 ps  |

At ff_cold the ring locked on the other crossing (bb_pol = 1) and the sweep
ended before the dropped-edge decision flipped, which bounds the error
below -0.7 ps. The sampler null given there comes from a run without
injection in which the sampler clock walked across the ring's phase (deck
sc_ff). A run of that kind at tt found 2.6 ps, against 2.4 ps in the
locked run.

The error at ss_hot misses the 1 ps budget. The replica tracks the pulse
generator's gate delay, which grows by about 40% from tt to ss_hot, while
the zero-correction phase is set by the ring at a fixed 6 GHz and moves
much less. The resolution of each figure is about 0.4 ps, set by the sweep
step, and the zero-correction phase carries a further 0.2 ps from the
sampler's own phase kick of 0.8 to 1.4 ps on a free-running ring, which is
taken from a run without injection. Ratio 12 (3 GHz) and the second lock
point at tt and ss_hot were not measured with the final pulse generator.

The pulse was left at its width. At this width the N = 12 lock range was
about 44 MHz against the 40 MHz required (see inj_switch_strength.md), and
the correction of a pulse falls with the time the switch holds stage 0, so
a 20 ps pulse would need a wider switch and stronger drivers. A shorter
pulse was not simulated.

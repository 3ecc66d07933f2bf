# Sampler load followed the reference level

The hold switches of both samplers connected their hold nodes to ring
stages 0 and 2 only while bb_clk was low. While bb_clk was high the ring
lost the load of four hold nodes (switch channel, StrongARM input gates and
wire), so with injection off it ran about 0.6% faster in the high half of
every reference cycle. This is the sawtooth phase error at f_ref that gave
a reference sideband of about -21 dBc in the first closed loop (design
review, LR-1).

The split was measured with the period split run of the oscillator bench
(osc::split, with the ring and its loads, the reference through BUFx4,
ref_buf and pulse_gen, inj_en held low, one settling and one measured
reference cycle), on the schematic, at the datasheet's 6.0 GHz codes of
each corner (tt band 2, C = 5, F = 111; ss_hot band 0, C = 1, F = 103;
ff_cold band 3, C = 8, F = 131). The run was driven outside signoff with
the corner's SIGNOFF_* settings. Table 1 lists the mean ring period in each
half of the reference cycle, with a negative split meaning that the high
half is the faster one.

Table 1. Ring period in the two halves of the reference cycle (schematic,
osc::split).

| Corner  | Sampler | High half  | Low half   | Split     | CPU s |
|---------|---------|------------|------------|-----------|-------|
| tt      | old     | 165.672 ps | 166.657 ps | -0.593%   | 36    |
| ss_hot  | old     | 165.643 ps | 166.659 ps | -0.612%   | 38    |
| ff_cold | old     | 165.670 ps | 166.566 ps | -0.539%   | 75    |
| tt      | new     | 166.649 ps | 166.678 ps | -0.0175%  | 39    |
| ss_hot  | new     | 166.636 ps | 166.682 ps | -0.0279%  | 37    |
| ff_cold | new     | 166.564 ps | 166.580 ps | -0.0097%  | 66    |

The limit is 0.05%. In runs over two measured cycles the two cycles agreed
within 0.0001% with the new sampler (before the last sizing step of its
NAND) and within 0.008% with the old one, so one cycle is measured. At
ss_hot and ff_cold the first attempt stopped on "timestep too small" at the
first falling reference edge and the run was repeated at 0.75 of the step,
which is included in the CPU time. The whole oscillator bench at tt with
the new sampler (signoff sim, two decks at a time) found the same codes and
gave period_split_pct = 0.0175, with 46 CPU seconds in the split run and
539 in the bench.

The hold switches now track the ring through the whole reference cycle
except for a short window that opens on the rising bb_clk edge. The switch
gate clk_b is the NAND of bb_clk and a copy delayed by five long-channel
inverters. The StrongARM is clocked from clk_b through the two inverters as
before, so it evaluates only inside the window and resets two gates after
the window closes, and the NOR latch holds the decision for the rest of the
cycle. The tails were doubled to eight fins to speed the decision. The ring
still sees the lighter load while the window is open, which leaves the
residual split of Table 1, roughly the old split scaled by the window over
half a reference cycle.

Table 2 lists the window and the StrongARM evaluation time, and the shift
of the switch gate's falling edge against the former inverter at three
levels of clk_b, negative where the new edge comes first (scratch deck of
BUFx4, ref_buf, pulse_gen and both samplers, old and new, on the same
reference).

Table 2. Window and sampling edge (schematic, scratch deck).

| Corner  | Window | Evaluation | Shift at 0.5 / 0.4 / 0.3 V |
|---------|--------|------------|----------------------------|
| tt      | 49 ps  | 51 ps      | -0.10 / -0.01 / +0.07 ps   |
| ss_hot  | 70 ps  | 73 ps      | -0.22 / -0.11 / +0.01 ps   |
| ff_cold | 36 ps  | 38 ps      | -0.04 / +0.03 / +0.10 ps   |

The NMOS stack of the NAND (five fins on bb_clk, eight on the delayed
input) was sized to bring the edge back onto the former one. At tt and
0.4 V a stack of six and twelve fins had opened the switches 0.6 ps early,
and one of four and eight 0.3 ps late. The sampling instant therefore moves
by 0.2 ps or less, and the sampler null of the note "Sampler clock placed
at the pulse centre" is expected to stand. The null itself was not measured
again.

In the same deck, held differential inputs of 1 mV and 0.5 mV at a common
level of 0.25 V, with the sign changed between reference cycles and
opposite at the two stages, gave the right bb_early and bb_pol at every
edge at the three corners, and both outputs held their levels to the end of
each cycle. The ring crosses at 0.23 V (ff_cold) to 0.28 V (ss_hot), and
ss_hot was also run at 0.28 V with the same result. At a common level of
0.35 V the new sampler missed 0.5 mV at tt and ss_hot and kept its previous
decision, and an earlier window of 33 ps at tt missed 0.5 mV at 0.25 V.

The ring's mean period over the reference cycle now equals its period with
the samplers tracking, which is the load under which the oscillator bench
measures its codes. With the old sampler the mean period at the same code
was 166.16 ps against 166.66 ps (tt), so a ring with the reference running
ran about 0.3% above the frequency that the oscillator bench gives for its
code.

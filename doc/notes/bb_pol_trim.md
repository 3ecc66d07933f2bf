# Polarity sampler moved by the trim

Both samplers of bb_sampler took their clock from clk_trim, the output of
the trimmed delay, so every trim code moved the polarity sampler's instant
by the same 0.40 ps as the timing sampler's, 51 ps from code 0 to code 127.
The logic's trim search drives the armed code 64, then codes 0 and 127,
with the ring held at a lock point and injection on every edge, and the
centring judgement counts a change of bb_pol as a lost lock point. Code 127
carried the polarity sampler's instant across stage 2's crossing, so every
trim search counted as a loss and calibration ended in cal_fail after four
rounds. The decision bb_early XOR bb_pol at code 127 was inverted as well.
The ring bench read pol_changes 2 at ss_hot, with each lock point's centre
0.51 ps past the nearer bb_pol flip at code 127 at N = 24, and a margin of
+5.15 ps at tt (signoff sim ring, 2026-12-22, schematic, a working revision whose commit was not kept).

## Cause

The two samplers need different clocks. The timing sampler's instant must
move over the whole trim span. The polarity sampler only tells which
crossing of stage 0 holds the ring, and it is surest halfway between stage
2's crossings, a quarter of the ring period from each (41.7 ps at 6.0 GHz).
The phase-domain model and the logic testbench's ring model took bb_pol at
a fixed phase whatever the trim, and the ring bench never drove codes 0 or
127 with the ring at a lock point, so no bench showed the fault.

## Fix

The stage 2 sampler has its own clock chain from bb_clk: a fixed delay, its
own window delay and hold gate, and its own StrongARM clock. The fixed
delay is a half-size copy of the trim inverter loaded by 26 units of the
88 nm trim varactor and 32 units held off, so it follows clk_dly over
process, supply and temperature, followed by a restore inverter and two
40 nm inverters. The stage 0 chain keeps its trim devices, span and step,
and the track-and-hold, StrongARM and NOR latch are unchanged.

## Figures

Table 1 lists the least margin of a lock point's centre from the nearer
bb_pol flip over codes 0, 64 and 127 and both lock points, as the ring
bench reads it on the sampler-alone replay (CI run of commit 2aafbff,
2026-12-22, schematic). At N = 24 the distances to the earlier and the
later flip are taken from the flip phases that the bench prints.

Table 1. bb_pol margins with the stage 2 clock chain (ring bench, schematic).

| Corner  | N = 12 (ps) | N = 24 (ps) | N = 24, earlier / later flip (ps) |
|---------|-------------|-------------|-----------------------------------|
| tt      | +73.40      | +38.36      | 44.9 / 38.4                       |
| ss_hot  | +77.99      | +34.64      | 48.3 / 34.6                       |
| ff_cold | +72.83      | +36.65      | 46.4 / 36.7                       |

The flips move by 0.6 ps or less over the codes. In the same runs
pol_changes, trim_end_errors and decision_errors were 0 at every corner,
and every row of the ring bench was met. On a scratch deck of the reference
path, pulse_gen, inj_switch and bb_sampler, with stages 0 and 2 driven by
5.5 GHz sines through 332 ohm (schematic, a working revision whose commit was not kept), the stage 2
instant lay 21.7 to 26.4 ps after the pulse centre at the three corners and
at the ss and ff crossings of 0.665 and 0.735 V at -20 and 110 °C, and both
samplers decided right on held inputs of 0.5 and 1 mV. Five delvtrand draws
at the stated sigma on every device of that deck moved the stage 2 instant
later by 0.2 to 2.9 ps, towards the later flip, which leaves at least 31 ps
at N = 24. The crossings and the seeds were not run on the ring bench.

The later flip limits at every corner. Fewer fixed units bring the stage 2
instant earlier by about 1 ps a unit, and with 21 units the least margin at
N = 24 was 41.0 ps at tt and 39.9 ps at ss_hot (a working revision whose commit was not kept), but the
ff_cold run stopped on "timestep too small" in a ring deck at the bench's
last step of 1.0 ps. That deck, run alone, stops at the same reference edge
with 22 and 26 units too. With 20 units (a working revision whose commit was not kept) the trim search at
tt took code 76 at N = 12 and left the sampler null 1.40 ps from the lock
range's centre, against 0.10 ps at code 75 with 21 units, a miss of the
sampler_null row whose cause was not isolated. The delay therefore keeps
26 units.

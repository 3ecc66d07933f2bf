# Code lines driven through a kit cell move the ring

A coarse or fine unit is a PMOS varactor whose source and drain sit on the
code line, so its inverted channel fills and empties from that line twice
per ring cycle. The p and n banks of a stage share the line and cancel only
in part. With HB1xp67_ASAP7_75t_R on every line the ring ran at 4.18 GHz
against 3.78 GHz with rail levels (osc bench drive check, tt, schematic),
and with INVx1_ASAP7_75t_R it still ran 1.04% fast (3.882 against
3.842 GHz, ring and banks without the loads, tt, middle code). A line at 1
carried about 43 mV of ripple.

Every code input of cap_coarse and cap_fine now carries 300 fF to vss,
scaled by cap_scale. The value is the same on every input, so all lines
share one time constant and a carry such as 7 to 8 in a coarse bank moves
the bank smoothly instead of dropping seven units first. A decap in
proportion to the units would need less area but gives the bit-3 line a
time constant eight times that of bit 0.

Table 1 gives the agreement after the fix (full osc bench deck with its
loads, band 2, tt, schematic, runs of 16 ns from the operating point,
with the 30-fin coarse unit and the earlier header).

| Code | Rail levels | INVx1 on all 30 lines | Shift |
|---|---|---|---|
| C = 23, F = 95 | 3.78194 GHz | 3.78472 GHz | +0.074% |
| C = 0, F = 0 | 7.23338 GHz | 7.23339 GHz | +0.0001% |

A uniform 100 fF gave +0.20% and 200 fF gave +0.11% at the middle code.
Every line is a 1 at C = 45, F = 189, which was not run and should shift
the most.

With INVx1 (about 6 kΩ) a line settles with a time constant of about
3.6 ns, nearly one reference cycle. Fine tracking does not notice it. A
ratio change that moves the ring by a large step loses about Δf times
3.6 ns of phase before the first pulses pull it in, and a closed-loop bench
must start its code lines at their levels. The osc bench keeps rail-tied
codes, since the shift is under 0.1%.

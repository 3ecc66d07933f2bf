# Loop swaps, behavioural to transistors

The closed loop at N = 24 was first built from behavioural blocks (benches/behavioural) and then moved to transistor blocks. Every run is at tt and uses benches/loop.tcl with the tracking logic in d_cosim. Entries 1 to 5 name their run folder under the study driver and drive the code lines through HB1xp67_ASAP7_75t_R. Entry 6 is the sign-off run.

## 1 Behavioural blocks

Runs beh0 and beh1. The code search found C 4, F 117 (5.9995 GHz free-running), with the bias band ignored by the behavioural ring. The closed loop stalled at 6.016 ns, the second reference edge, in both runs, and did not lock. A step cost about 145 ms at about 25 Newton iterations, because every ring crossing toggles a bridge inside the behavioural samplers and dividers. Cause and fix are in loop_behavioural_stall.md.

## 2 Ring, banks and bias on transistors

Run swap1, every other block behavioural. The code search took six free runs and 21 CPU s: band 2 (3.831 GHz at the middle code), C 5, F 115 at 6.0008 GHz. A 40-cycle run at those codes gave the same period to 0.01 ps as the 4-cycle search window. The closed loop was stopped at 0.57 ns, because the behavioural bridges held the step near 0.25 ps (0.44 s a step). Before this swap the loop deck failed its operating point on the ring latches (loop_operating_point.md).

## 3 Injection, sampler and dividers

The swaps of inj_switch, pulse_gen and ref_buf, then bb_sampler, then div2_tspc and div_counter, were not run one at a time. Given the cost of the behavioural bridges in entry 2, they were taken together with out_buf in entry 4.

## 4 Every block but fd_rot on transistors

Run trall, with fd_rot behavioural because its circuit did not yet exist. Search: band 2 (3.781 GHz at the middle code), C 5, F 39 at 5.9998 GHz, six free runs, 113 CPU s. The closed loop ran 16 reference cycles (66 ns, 397 ring cycles) and locked: exactly 24 ring cycles every reference cycle, no slip, settled in 8.0 ns to a settled error of +29.4 degrees (the ring crossing 13.6 ps ahead of the bb_clk edge), with the error inside 0.02 cycle of that value for the last 14 cycles. It took about 930 CPU s (462 CPU s read from the process at 33 ns), about 2.3 CPU s a ring cycle, at 4.4 Newton iterations a step and 53 steps a ring cycle. The start phase was wrong: the error at the first pulse was -10 degrees instead of +120, because bb_clk rises once as the supplies come up from uic and that edge was taken as the first pulse. Reference edges are now taken only after the reference starts.

## 5 Every block but fd_rot, started at 120 degrees

Run trall2 repeated entry 4 aiming at 120 degrees, so that the loop must settle at the second lock point. The search repeated entry 4's codes in 111 CPU s and the reference was moved 23 ps earlier. The edge measurement then stopped on "ring edges start at 0.1033 ns, after the first reference edge at 0.0079 ns", because the sampler clock's rise at start-up still entered the reference list. That run gave no lock figures.

## 6 Every block on transistors

This is the loop that the bench now runs through the sign-off command at tt. The changes since entry 5 are fd_rot on transistors, the banks with decoupled code inputs driven through INVx1_ASAP7_75t_R, inj_en taken from the tracking logic through its kit cell, the four-band header, rshunt on the loop deck (loop_step_collapse.md) and reference edges kept only after the source's first edge. The search took five free runs and 56 CPU s: band 2 (3.809 GHz at the middle code, within 5% of 3.8 GHz, so no neighbour was measured), C 5, F 62 at 6.0000 GHz. The run before the first pulse took 27 CPU s. The closed loop ran 13 reference cycles from a first pulse placed 127.5 degrees after a rising crossing (loop_start_phase.md) and locked at the second lock point: no slip, settled in 8.0 ns to -167.0 degrees, 0.99 mW from the core and output supplies. It took 599 CPU s, 1.78 CPU s a ring cycle. No injection was dropped inside the run, because the first drop falls 18 reference cycles after the logic leaves reset.

# Timing sampler trim

## 1. Design

The timing sampler's sampling instant is set by a 7-bit binary trim, trim6
to trim0, and calibration stores one code for each lock point of each ratio.
bb_clk enters one inverter whose output, clk_dly, carries 127 units of NMOS
varactor, and a second inverter restores the edge as clk_trim. clk_trim
replaces bb_clk inside the sampler, so the hold gate, the window delay and
both StrongARM stages follow the trim, and the timing and polarity samplers
decide at the same instant. A trim line at vdd holds its varactor out of
inversion and takes its capacitance off clk_dly, so a higher code samples
earlier and moves the null later against the lock point. Bit k is one device
of 2^k fins, so the delay falls monotonically with the code. Code 64 is
nominal and is the code that every deck holds unless a bench sets another.

A delay trim was chosen over an offset trim inside the comparator. By an
estimate from the ring's swing and edge time (not simulated), the stage-0
difference crosses zero at about 30 mV/ps at 6.0 GHz and about half that at
3.0 GHz, so the 20 ps span that mismatch asks for would need an
offset trim of several hundred millivolts, and its step in picoseconds would
differ by two between the ratios. An offset trim also changes sign with the
direction of the crossing at the two lock points, while a delay trim moves
both nulls the same way by the same amount at both ratios. The varactors sit
behind the first inverter and the trim lines are static, so bb_clk and the
ring see the same load at every code.

A delay can only make the sampling instant later, so bb_clk now leaves
pulse_gen about 40 ps (tt) ahead of the pulse centre, from a copy of the pulse
gate on p0 in place of the replica on p3. A dummy gate on n0 balances the
rail split and one on p3 keeps stage 3's load, so the pulse width moved by
+0.28 ps at tt, +0.56 ps at ss_hot and +0.12 ps at ff_cold on the scratch
deck of pulse_gen with ref_buf and the sampler (27.76 to 28.04, 37.82 to
38.38, 21.87 to 21.99 ps).

Table 1 lists the devices of the trim.

Table 1. Trim devices (circuits/bb_sampler.sp).

| Device | Size | Reason |
|--------|------|--------|
| Nptd, Nntd | 4 fins, 20 nm | with the 88 nm unit, about 0.4 ps a code at every corner; the PMOS resets clk_dly within the reference's low half |
| Ntr0 to Ntr6 | 1 to 64 fins, 88 nm | over 4x length gives an on/off ratio near 8, so code 127 (all units off) is still fast |
| Nptr, Nntr | 2 fins, 20 nm | restores the slow edge of clk_dly |

Table 2 lists the delay from the pulse centre to the fall of clk_b (vdd/2)
on the scratch deck (reference edges 4 ns apart, inputs held). It is linear
in the code within 1% and moves little with the corner, while pulse_gen's
lead grows with the corner's delay.

Table 2. clk_b fall after the pulse centre, ps (scratch deck, schematic).

| Corner  | bb_clk | code 0 | code 64 | code 127 | ps a code |
|---------|--------|--------|---------|----------|-----------|
| tt      | -38.40 | 34.06  | 8.28    | -17.31   | 0.404     |
| ss_hot  | -51.53 | 27.65  | 1.91    | -23.70   | 0.404     |
| ff_cold | -30.74 | 40.50  | 13.13   | -14.17   | 0.430     |

## 2. Code and null

The null at a code c is the null at code 64 plus the step times (c - 64),
later for higher codes. The ring bench reads the step between codes 16 and
112. With the untrimmed null n0 at code 64 and a step of about 0.4 ps, the
trim reaches from n0 - 26 ps (code 0) to n0 + 25 ps (code 127) at every
corner, which holds both the -14 to +6 ps about the untrimmed null of the
plan and the 14 ps either way that a null anywhere in that span needs to be
brought back to the lock range's centre.

## 3. Measurement

The ring bench finds the trim on the samplers and pulse_gen with ref_buf and
the kit drivers, without the ring (benches/lib/trimscan.tcl). Stages 0 and 2
replay one free-running cycle of the ring deck's own response run at the
ratio's code, through a resistor equal to a ring stage's output resistance
at mid-swing, measured by an operating point of one stage at the ring's peak
level (332 and 463 ohm at tt for 6.0 and 3.0 GHz). The injection switch hangs
on stage 0 as in the ring deck. Each dropped edge is placed so that its
sampler clock, less the clock's lag behind the pulse centre a reference cycle
after a pulse (read once in the same deck), meets the ring at a chosen phase.
Four decks a ratio, both lock points in each, give the untrimmed null (4 ps
then 0.8 ps steps), the step (nulls at codes 16 and 112), the code that the
logic's search stores (the lowest code that reads slow with the ring held
at the centre of the lock range, codes 3 either side of the expected one,
then 16) and the null at that code (0.2 ps steps). The centre is the phase at
which the pulse takes back exactly the drift of the lock range's centre
frequency. The residual is the null at the chosen code less the centre. A
scan that would need a code outside 0 to 127 fails and names the end.

The decisions on the ring deck then run with F two codes either side of the
code of the lock range's centre, each lock point's dropped edge with its own
chosen code (the trim lines move between the first drop and the second hold
pulse), and a decision is right when it points the tracker towards the
centre.

## 4. Design failures

### Varactor units at the least length

The first units were 20 nm varactors driven by a 1-fin, 40 nm inverter. The
off capacitance was about 60% of the on capacitance, so with every unit off
clk_b still fell 43 ps after bb_clk and the trim could not sample early
enough (scratch deck, ff_cold: code 127 at +24.7 ps after the pulse centre
against +7.7 needed). The units went to 80 and then 88 nm (on/off near 8) with
a 4-fin, 20 nm inverter, which brought code 127 to -14 ps at ff_cold.

### bb_clk from p1

With the copy gate on p1, two stages ahead of p3, code 64 put clk_b 22.9 ps
after the pulse centre at tt, about 14 ps late, and the trim had too little
room on the early side. The copy gate on p1 also widened the pulse by about
1 ps. The copy gate went to p0.

### Replay through PWL sources

The first replay was a PWL source of every recorded point. Each point is a
breakpoint, and the steps after the breakpoints made one scan of 34 drops
take about 200 CPU s. A Fourier series of 20 harmonics in a behavioural
source replaced it. Taken straight from the 48 recorded points of a cycle the
series missed the waveform by 60 mV, so the cycle is resampled evenly at 400
points first and the series must meet every recorded point within 5 mV.

### Pulse check of the one-pulse analysis

The one-pulse analysis refused a pulse more than a quarter cycle from its
sampler clock, and bb_clk now leads the centre by 39 to 52 ps, over a quarter
cycle at 6.0 GHz. The check allows three quarters of a cycle.

### Close drops

With drops 0.3 ns apart and the reference high for half the gap, clk_dly and
late_b had not returned to their rails at the next edge (0.66 and 0.59 V
against 0.70 V), and the null read 0.75 ps later after a drop 0.15 ns before
than after one 0.22 ns before. The step also read 0.37 ps below code 64 and
0.40 above. With drops 0.65 ns or more apart and the reference high for
0.25 ns, every clock node is at its rail 0.4 ns after the falling edge, the
two contexts differ by 0.05 ps, and the step is the same below and above
code 64 within the scan's resolution.

### Scans that missed

A fine scan of ±2 ps after a 5 ps coarse scan, and step scans planned from
the coarse null, missed their nulls at tt. The coarse scan went to 4 ps steps
with a fine scan of ±2.4 ps, and the step scans run after the fine null with
±3.2 ps. A search that misses its codes inside the trim runs again 16 codes
either side.

### Undecided latch at the null

At ss_hot a drop of the residual scan met the null closely enough that the
sampler's latch sat at 0.49 V when it was read, and the analysis stopped. A
drop that leaves the latch between 20 and 80% of vdd is now kept out of the
scan and counted, and more than two in one deck fail the bench.

### Decision at ss_hot (open)

At ss_hot one of the eight decisions on the ring deck pointed the tracker the
wrong way: N = 12, lock point a, F two codes above the centre code, the ring
1.07 MHz slower than the centre and held 0.0046 cycle (1.5 ps) before the
centre, read fast. Every residual on the sampler deck was 0.30 ps or less.
The sampler deck reads the untrimmed null later than the ring deck's own
scans at code 64 at every corner, by 0.9 to 1.1 ps (tt), 1.0 to 1.6 ps
(ss_hot) and 0.5 to 1.4 ps (ff_cold) at N = 12 and by up to 0.7 ps at N = 24,
though the ring deck's scans are read only to 0.8 ps at its coarser step. The
cause is not settled. On a scratch ring cycle at tt (6.8 GHz, 0.1 ps scans)
the null moved from +0.05 to -0.65 ps when the replay's resistance went from
332 to 10 ohm, so the source impedance matters at that size. With the node's
capacitance added at the sampler side and the source raised by RC dv/dt, so
that the unloaded node still follows the recorded cycle, the null moved to
-0.05 ps with 25 fF and to -0.45 ps with 100 fF. At ff_cold, N = 12, lock point a, the replay of the sweep's free
cycle and the replay of the cycle just before a decision run's drop, twelve
cycles after its hold pulse, gave the same null (-6.52 ps, 0.1 ps scans,
305 ohm), so the cycle chosen is not the cause. The same scan with 10 ohm read
-7.42 ps, against -7.66 ps from the ring deck's own scan (read to 0.8 ps).
The ring node therefore holds much stiffer against the samplers than the
stage's output resistance alone, and the replay at that resistance reads the
null about 1 ps late at N = 12. The node's capacitance was not measured, and
with 25 to 100 fF it accounts for 0.1 to 0.5 of the 0.7 ps at tt. The trim then sits 2 to 4 codes high against the ring deck. F
two codes from the centre holds the ring only 1.5 ps (N = 12) to 1.6 ps
(N = 24) from it at these steps, so the check has little room, and at ss_hot
N = 12 the ring held 1.5 ps before the centre fell on the wrong side of the
ring deck's null. The row decision_errors stays on the open list.

## 5. Results

Table 3 lists the ring bench's figures at each corner run
(`signoff sim signoff/tileclock.toml ring --corner CORNER`, 2026-12-21,
schematic, nominal devices; tt at commit 41f340c, ss_hot and ff_cold with
the undecided-latch change of section 4 as well). Nulls are in ps after the lock point, and the
residual is the null at the chosen code less the centre of the lock range,
read to 0.2 ps. The ss_hot run's log was emptied by the next run, so its
N = 24 lock range was not kept. Before the trim the CI run read the null at
-3.4 / -2.7 and -4.0 / -4.0 ps (tt), -1.6 / -1.4 and -3.9 / -3.7 ps (ss_hot)
and -2.3 / -1.7 and -1.2 / -1.2 ps (ff_cold), with four of eight decisions
wrong at every corner. The bench took 13.9, 13.8 and 21.6 CPU minutes in that
CI run. Other jobs shared the machine in the runs of Table 3, so their CPU
times are comparable with each other only roughly.

Table 3. Trim figures of the ring bench (schematic).

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| untrimmed null, N = 12, lock points a / b (ps) | +1.44 / +1.52 | +12.77 / +12.67 | -6.67 / -6.22 |
| untrimmed null, N = 24, a / b (ps) | -0.33 / -0.17 | +10.94 / +11.11 | -5.89 / -5.87 |
| ring deck's own null at code 64, worse lock point, N = 12 / 24 (ps) | +0.56 / -0.91 | +11.68 / +11.15 | -7.66 / -6.57 |
| trim step, N = 12 / 24 (ps a code) | 0.415 / 0.390 | 0.407 / 0.398 | 0.432 / 0.432 |
| trim_step_ps, mean of both ratios | 0.402 | 0.402 | 0.432 |
| centre of the lock range against N f_ref, N = 12 / 24 (MHz) | +3.04 / +1.63 | +6.57 / +8.45 | +0.34 / +1.07 |
| centre after the lock point, N = 12 / 24, a (ps) | +4.49 / +1.22 | +9.57 / +6.22 | +0.50 / +0.79 |
| chosen code, N = 12, a / b | 71 / 71 | 56 / 56 | 80 / 80 |
| chosen code, N = 24, a / b | 66 / 66 | 53 / 52 | 80 / 80 |
| residual, N = 12, a / b (ps) | +0.10 / +0.10 | +0.10 / +0.10 | +0.50 / +0.50 |
| residual, N = 24, a / b (ps) | +0.10 / +0.10 | +0.30 / -0.10 | +0.09 / +0.10 |
| sampler_null_ps, worst residual (limit 1) | 0.10 | 0.30 | 0.50 |
| decision_errors, of eight (limit 0) | 0 | 1 | 0 |
| lock range, N = 12 / 24 (MHz) | 52.46 / 55.32 | 60.00 / not kept | 47.14 / 51.72 |
| step_ratio, N = 12 / 24 | 0.0105 / 0.0225 | 0.0113 / 0.0219 | 0.0108 / 0.0254 |
| CPU s of the bench (of it the trim scans) | 973 (238) | 798 (204) | 1256 (298) |
| CPU minutes of the bench | 16.2 | 13.3 | 20.9 |
| wall s | 568 | 457 | 720 |

## 6. Period split

`signoff sim signoff/tileclock.toml osc --corner tt` (2026-12-21, schematic,
trim held at code 64) read period_split_pct = 0.0143% (period 166.377 ps in
the high half of the reference cycle and 166.401 ps in the low half) against
the 0.05% limit, as the CI run read 0.014% before the trim, and every other
row of the bench was met at tt (fmin 2.162 GHz, fmax 9.118 GHz, overlap
0.390, code settling 1.19 ns, single fine steps 0.990 to 1.019 of their
mean). The bench took 601 CPU s. The trim lines are static and the varactors
sit behind the first inverter, so the split does not depend on the code, and
it was run at the nominal code only.

## 7. Open

The replay's source must hold the node as stiff as the ring does, for
example with the node's measured capacitance beside the stage's resistance
and the source raised by RC dv/dt, or with the source impedance read from
the ring deck's response to a small injected charge at the crossing, and the
three corners run again; a check of the chosen code and its neighbours on
the ring deck would show the remaining difference directly. Until then
decision_errors is open at ss_hot. The trim is searched at the nominal
devices only in the ring bench. make ring-mismatch searches it for each of
the five seeds (note "Sampler trim over the mismatch seeds"). The logic
does not drive the trim in the loop bench's d_cosim, which holds code 64,
and the model does not yet take the untrimmed nulls and the step as fitted
figures.

## Trim scan stop at ff_cold in the whole run

A CI run of this revision on a fresh clone (commit 8485d5e, 2026-12-21, 39 min wall, 216 CPU min) stopped the ring bench at ff_cold: the sampler deck's coarse scan at N = 24 (trimscan/coarse_n24) ended on "timestep too small", so fine_step_n12, fine_step_n24, sampler_null and decision_errors had no ff_cold figure and the run ended SIGNOFF FAIL. Every other row was met or on the open list. At tt and ss_hot the ring bench gave sampler_null_ps 0.10 and 0.30 and decision_errors 0 and 1; the model bench gave cal_errors 0, relock 88 / 80 / 80 ns, relock_drift 92 / 80 / 84 ns, table_residual 7.6 / 19.9 / 5.7 MHz and centre_error_mhz 0.59 / 1.12 / 1.11 at tt / ss_hot / ff_cold; the loop bench locked at every corner. The retry of a stopped trim scan deck at half the step (commit 9edb2c1 on the trim branch, with the replay of the load current) answers this stop and is to be taken without the rest of that replay, whose ff_cold run has not finished.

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
on stage 0 as in the ring deck. In every ring deck the samplers and the
injection switch take stages 0 and 2 through 1 ohm sense resistors
(Rload_p0, Rload_n0, Rload_p2, Rload_n2), and each replay source is the
recorded node voltage plus the resistance times the current read across its
sense resistor. The node therefore follows the recording while the loads
draw what they drew in the ring deck, at code 64 and at the free cycle's
tracking state, and it moves through the resistance only by the change of that draw,
such as the kickback at the sampling edge or a change of the trim code. Trap
puts a point-to-point ripple on the recorded currents (±30 µA at ff_cold), so
each current is replayed as the slope of a Fourier series of its trapezoid
charge, which cancels the ripple exactly, plus its mean over the cycle. The
series must meet the mean current between every two recorded points within
5 mV over the resistance. Each dropped edge is placed so that its sampler
clock, less the clock's lag behind the pulse centre a reference cycle
after a pulse (read once in the same deck), meets the ring at a chosen phase.
Four decks a ratio, both lock points in each, give the untrimmed null (4 ps
then 0.8 ps steps), the step (nulls at codes 16 and 112), the code that the
logic's search stores (the lowest code that reads slow with the ring held
at the centre of the lock range, codes 3 either side of the expected one,
then 16) and the null at that code (0.2 ps steps). The centre is the phase at
which the pulse takes back exactly the drift of the lock range's centre
frequency. The residual is the null at the chosen code less the centre. A
scan that would need a code outside 0 to 127 fails and names the end.

A check deck on the ring itself reads the null at code 64 at the same
0.2 ps pitch, ±1.4 ps about the replay's, both lock points, with dropped
edges 0.8 ns apart or more so that the sampler's clock nodes recover as in
the trim scans. Its drops are read with the trim scans' own lag, so that the
two decks compare the ring's phase at the sampler clock. The replay must
meet the ring deck's null within 0.3 ps (replay_error_ps). The sampler deck
scans the same code at the same pitch in its residual deck.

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

### Loads counted twice in the replay

At ss_hot one of the eight decisions on the ring deck pointed the tracker the
wrong way (N = 12, lock point a, F two codes above the centre code, the ring
1.07 MHz slower than the centre and held 1.5 ps before it, read fast), though
every residual on the sampler deck was 0.30 ps or less. The sampler deck read
the untrimmed null later than the ring deck at N = 12, by 0.9 to 1.1 ps (tt),
1.0 to 1.6 ps (ss_hot) and 0.5 to 1.4 ps (ff_cold), so the trim stored codes
2 to 4 below the ones the ring needed and left the ring's null 1 to 1.6 ps
before the centre, where F two codes from the centre holds the ring only
1.5 ps away. At ff_cold the same scan read -6.52 ps through 305 ohm, -7.42 ps
through 10 ohm and -7.66 ps on the ring deck (read to 0.8 ps).

The recorded node voltage already holds the drop that the loads on it cause
through the stage's output resistance, and the replay drove the same loads
through the same resistance again, which delays the node by about R C. The
load is mostly the injection switch, which the replay hangs on stage 0 as
the ring deck does. At ff_cold, N = 12, the loads on p0 drew 1.41 fC over a
half cycle (about 2.9 fF), which is 0.9 ps through 305 ohm and 6.4 mV of
source correction at its peak, while p2, with the sampler alone, drew 0.24 fC
and 1.1 mV. The resistance is largest at ss_hot (728 ohm at N = 12), where
the error was largest. A scratch copy of the ff_cold sweep deck with
zero-volt sources on the loads (N = 12, 3.6 ns) gave these charges.

The replay source now carries the load current of the ring deck (section 3),
and the ring deck's own null at code 64 is scanned at the replay's pitch as
a check. Table 3 lists the runs after the change. The replay meets the ring
deck within 0.15 ps at tt and within 0.30 ps at ss_hot, where the worst
lock point (N = 12, b) is read to 0.37 ps on the ring deck, and every
decision points the right way at both corners. ff_cold has not yet run
through with the change. The trim scans' lag behind the pulse centre
differs from the one the decision runs read at the reference rate by 0.03
to 0.16 ps, which adds at most that much to the difference of the nulls.

### Zero-volt sources on the loads

The load current was first read through zero-volt sources. At ff_cold
sweep_n24 stopped on "timestep too small" at 2.0 ps, and at the bench's
second try at 1.0 ps points_n12 stopped at 12.9 ns with the trouble on the
branch of the stage-2 source (vload_p2#branch), so the bench failed. The
runs at commit 41f340c had no such sources and ran through at 2.0 ps. A
1 ohm resistor adds no branch unknown and gives the current from the drop
across it, and a copy of the stopped point run with the resistors in place
of the sources ran through at 2.0 ps. The loads see 1 ohm more than before,
about 3 fs of delay. The third ff_cold run (section 5) still stopped in
points_n12 at 2.0 ps, on the branch of a fine-code source.

### Replay decks on their step at ff_cold

With the load current in the replay, both coarse decks at ff_cold stopped
on "timestep too small" at 2.0 ps on the reference edge of the lag pair's
dropped edge (27.25 ns at N = 12), and the N = 12 deck ran through at
1.0 ps on a scratch copy. The cause was not found. A replay deck that stops
on its step now runs once more at half the step, because the replay holds
no ring whose frequency would move with the step.

## 5. Results

Table 3 lists the ring bench's figures at each corner with the replay of
the load current (`signoff sim signoff/tileclock.toml ring --corner CORNER`,
2026-12-21, schematic, nominal devices, one corner at a time while another
worktree ran two ngspice processes of its own). tt and ss_hot ran at commit
82c4ef8, with zero-volt sources on the loads. No ff_cold run has yet come
through with the load current (section 4 and below). Nulls are
in ps after the lock point. The residual is the null at the chosen code less
the centre of the lock range, read to 0.2 ps. The replay and ring deck
nulls at code 64 are read at 0.2 ps steps (Table 3 gives the widest gap of
each pair of scans), and the ring deck's close-run null is read to 0.8 ps.
Before the change (Table 3 of the runs at commit 41f340c and after) the
stored codes were 71 / 71, 56 / 56 and 80 / 80 at N = 12 and 66 / 66,
53 / 52 and 80 / 80 at N = 24 (tt, ss_hot, ff_cold), with one decision
wrong at ss_hot. Before the trim the CI run read four of eight decisions
wrong at every corner.

Table 3. Trim figures of the ring bench (schematic).

| Figure | tt | ss_hot |
|--------|----|--------|
| untrimmed null, N = 12, lock points a / b (ps) | -0.16 / -0.08 | +11.16 / +11.06 |
| untrimmed null, N = 24, a / b (ps) | -1.14 / -0.98 | +10.13 / +10.30 |
| null at code 64 on the replay, N = 12, a / b (ps) | +0.14 / +0.22 | +11.26 / +11.16 |
| null at code 64 on the ring deck, N = 12, a / b (ps) | +0.14 / +0.07 | +11.17 / +11.46 |
| replay less ring deck, N = 12, a / b (ps) | -0.00 / +0.15 | +0.09 / -0.30 |
| null at code 64 on the replay, N = 24, a / b (ps) | -1.24 / -1.28 | +10.23 / +10.20 |
| null at code 64 on the ring deck, N = 24, a / b (ps) | -1.28 / -1.17 | +10.12 / +10.26 |
| replay less ring deck, N = 24, a / b (ps) | +0.04 / -0.11 | +0.11 / -0.06 |
| replay_error_ps, worst (check 0.3) | +0.15 | -0.30 |
| widest scan gap of the check, N = 12 / 24 (ps) | 0.22 / 0.20 | 0.37 / 0.20 |
| ring deck's close-run null at code 64, worse lock point, N = 12 / 24 (ps) | +0.50 / -0.90 | +11.70 / +11.18 |
| trim step, N = 12 / 24 (ps a code) | 0.407 / 0.390 | 0.407 / 0.398 |
| trim_step_ps, mean of both ratios | 0.398 | 0.402 |
| centre of the lock range against N f_ref, N = 12 / 24 (MHz) | +3.04 / +1.63 | +6.57 / +8.43 |
| centre after the lock point, N = 12 / 24, a (ps) | +4.49 / +1.22 | +9.57 / +6.20 |
| chosen code, N = 12, a / b | 75 / 75 | 60 / 60 |
| chosen code, N = 24, a / b | 71 / 71 | 55 / 55 |
| residual, N = 12, a / b (ps) | +0.50 / +0.50 | +0.50 / +0.50 |
| residual, N = 24, a / b (ps) | +0.10 / +0.30 | +0.30 / +0.30 |
| sampler_null_ps, worst residual (limit 1) | 0.50 | 0.50 |
| decision_errors, of eight (limit 0) | 0 | 0 |
| lock range, N = 12 / 24 (MHz) | 52.46 / 55.32 | 59.99 / 66.98 |
| step_ratio, N = 12 / 24 | 0.0105 / 0.0225 | 0.0113 / 0.0219 |
| CPU s of the bench (trim scans, decisions with the check decks) | 971 (218, 346) | 940 (222, 318) |
| CPU minutes of the bench | 16.2 | 15.7 |
| wall s | 552 | 531 |

The residual at N = 12 reads +0.50 ps at both corners because the search
stores the lowest code that reads slow at the centre, so the null lies up
to one step (0.41 ps) after the centre, and the residual scan's 0.2 ps
steps add up to 0.1 ps. The decision and check decks together took 346 and
318 CPU s.

Three ff_cold runs stopped. The first, with zero-volt sources, stopped on
its step at 2.0 ps (sweep_n24) and again at 1.0 ps (points_n12, on the
source's branch). The second, with the sense resistors, stopped in the
replay's coarse decks at 2.0 ps, which led to the step retry. The third, at
commit 9edb2c1, took the retry in coarse_n12 and then stopped in
points_n12 at 2.0 ps, on the branch of a fine-code source at 10.93 ns, and
the bench began its whole sequence again at 1.0 ps. Before the load current
the same bench ran through at 2.0 ps at ff_cold, so the sense resistors may
have tipped a deck that was close to the limit. That is not settled. The
runs that reached the trim scans read the untrimmed null at code 64 at
-6.51 / -7.31 ps (N = 12) and -6.54 / -6.54 ps (N = 24) after the
response's lock points (first run, 1.0 ps), and -7.25 / -8.05 and
-6.48 / -6.48 ps (third run, 2.0 ps), against -6.52 / -6.52 and
-5.73 / -5.73 ps from the replay without the load current.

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

The ring bench has not yet run through at ff_cold with the load current,
so decision_errors and the replay check are unmeasured there (section 5).
The replay is checked against the ring deck at code 64 only. Its load
current is recorded at that code and in the free cycle's tracking state, so
at other codes the node moves through the stage's resistance alone, and no
run has yet read the ring deck's null at the chosen codes. At ss_hot the
check at N = 12, lock point b, sits on its 0.3 ps tolerance (-0.30 ps, the
ring deck's scan read to 0.37 ps there). The trim is searched at the nominal
devices only. make ring-mismatch reads the untrimmed null of each seed on the
ring deck, and no run has yet searched the trim over the seeds. The logic
does not drive the trim in the loop bench's d_cosim, which holds code 64,
and the model does not yet take the untrimmed nulls and the step as fitted
figures.

# Timing sampler trim

## 1. Design

The timing sampler's sampling instant is set by a 7-bit binary trim, trim6
to trim0, and calibration stores one code for each lock point of each ratio.
bb_clk enters one inverter whose output, clk_dly, carries 127 units of NMOS
varactor, and a second inverter restores the edge as clk_trim. clk_trim
clocks the timing sampler, so its hold gate, window delay and StrongARM
follow the trim. The polarity sampler has its own fixed delay from bb_clk
(note "Polarity sampler moved by the trim"). A trim line at vdd holds its
varactor out of inversion and takes its capacitance off clk_dly, so a higher
code samples earlier and moves the null later against the lock point. Bit k is one device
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
on stage 0 as in the ring deck. Each source carries the recorded voltage
plus the resistance times the current that the samplers and the injection
switch draw, so the node follows the recording (section 4). That current
is read once a ratio on a load deck of the replay, with the sources at the
recorded voltage and no drop after the settling one, from the drop across
each source resistor. Each dropped edge is placed so that its
sampler clock, less the clock's lag behind the pulse centre a reference cycle
after a pulse (read once in the same deck), meets the ring at a chosen phase.
After the load deck, four decks a ratio, both lock points in each, give the untrimmed null (4 ps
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

The bench also checks that bb_pol holds while the trim steps through the
codes that the logic's search drives. On the sampler deck it finds the two
phases at which bb_pol flips at codes 0, 64 and 127, each to 0.5 ps, from
drops placed about stage 2's crossings in the replayed cycle, and prints the
distance of each lock point's centre from the nearer flip (pol_margin_ps),
negative where bb_pol at the centre reads otherwise than at code 64. On the
ring deck, with F at the code of the lock range's centre, each lock point is
held at its centre by pulses a reference cycle apart while the trim steps
through 64, 0, 127 and 64, with a pulse and a dropped edge at each code.
Every edge whose bb_pol differs from the first edge at code 64 counts in
pol_changes (own row pol_hold, limit 0). The dropped edges at codes 0 and
127 must give opposite decisions (bb_early XOR bb_pol, as the search reads
them), and pairs that do not are counted in trim_end_errors, which is
printed but not judged.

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

At ss_hot one of the eight decisions on the ring deck pointed the tracker
the wrong way (N = 12, lock point a, F two codes above the centre code, the
ring 1.07 MHz slower than the centre and held 0.0046 cycle, 1.5 ps, before
it, read fast), though every residual on the sampler deck was 0.30 ps or
less. The sampler deck read the untrimmed null later than the ring deck's
own scans at code 64, by 0.9 to 1.1 ps (tt), 1.0 to 1.6 ps (ss_hot) and 0.5
to 1.4 ps (ff_cold) at N = 12 and by up to 0.7 ps at N = 24. The trim then
sat 2 to 4 codes below the codes the ring needed, while F two codes from the
centre holds the ring only 1.5 ps (N = 12) to 1.6 ps (N = 24) from it. At
ff_cold, N = 12, lock point a, the replay read -6.52 ps through 305 ohm and
-7.42 ps through 10 ohm, against -7.66 ps on the ring deck (read to
0.8 ps), and the replay of another free cycle of the ring gave the same
null, so the source impedance mattered and the cycle chosen did not.

The recorded node voltage already holds the drop that the loads on it made
through the stage's output resistance, and the replay drove the same loads
through the same resistance again, which delays the node by about R C. The
load is mostly the injection switch on stage 0. At ff_cold, N = 12, the
loads on p0 drew 1.41 fC over a half cycle (about 2.9 fF), which is 0.9 ps
through 305 ohm, while p2, with the sampler alone, drew 0.24 fC. The
resistance is largest at ss_hot (728 ohm at N = 12), where the error was
largest. Each replay source is now raised by the resistance times the load
current. Trap puts a point-to-point ripple on the current into a capacitive
load, so the current is integrated to a charge by the trapezoid sum, which
cancels the ripple, and the source takes the slope of the charge's Fourier
series plus its mean flow.

Two ways of reading the load current were tried. Table 3 lists their runs
beside the replay without it (`signoff sim signoff/tileclock.toml ring
--corner CORNER`, 2026-12-21, schematic, nominal devices, one corner at a
time with other worktrees' ngspice runs on the machine). The replay without
the load current ran at commit 41f340c (tt) and with the undecided-latch
change (ss_hot, ff_cold), the reading in the ring deck at commit 82c4ef8
(tt, ss_hot) and 9edb2c1 (ff_cold), and the reading on a load deck as
section 5 gives.

Table 3. Load-current readings on the ring bench (schematic).

| Replay | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| recorded voltage alone: sampler_null_ps | 0.10 | 0.30 | 0.50 |
| recorded voltage alone: decision_errors | 0 | 1 | 0 |
| recorded voltage alone: CPU min | 16.2 | 13.3 | 20.9 |
| current read in the ring deck: sampler_null_ps | 0.50 | 0.50 | stopped |
| current read in the ring deck: decision_errors | 0 | 0 | stopped |
| current read in the ring deck: CPU min | 16.2 | 15.7 | 51, failed |
| current read on a load deck: sampler_null_ps | 0.50 | 0.50 | 0.50 |
| current read on a load deck: decision_errors | 0 | 0 | 0 |
| current read on a load deck: CPU min | 18.2 | 20.0 | 38.3 |

The first reading put zero-volt sources, and then 1 ohm resistors, between
each ring node and its loads in every ring deck, and added a ring deck that
scanned its own null at code 64 at 0.2 ps beside the decisions. The replay
met that check within 0.15 ps at tt and 0.30 ps at ss_hot. At ff_cold three
runs stopped on "timestep too small": with the zero-volt sources in
sweep_n24 at 2.0 ps and points_n12 at 1.0 ps (on the stage-2 source's
branch), with the resistors in the replay's coarse decks at 2.0 ps, and
with the resistors and the retry below in points_n12 at 2.0 ps and then,
with the whole sequence again at 1.0 ps, in the check deck check_n12. Without sense
elements the same ring decks ran through at 2.0 ps at ff_cold. The cause
inside the solver was not found, and the reading was taken back.

The second reading leaves the ring deck as it was and reads the current on
the replay side. The loads there see the node late by the R C above, which
moves their current by a few percent of a correction of a few mV, so one
pass is taken. At ss_hot the load decks read a charge swing of 0.91 fC on
p0 and n0 and 0.17 fC on p2 and n2 at N = 12 (peak corrections of 9.4 and
1.9 mV through 728 ohm), and 1.13 and 0.22 fC at N = 24 (16.4 and 3.1 mV
through 504 ohm). At ff_cold, N = 12, p0 swung by 1.42 fC, against the
1.41 fC that the sense elements read in the ring deck. At ss_hot the
search stored codes 60 / 60 (N = 12) and 55 / 55 (N = 24), as the first
reading did, against 56 / 56 and 53 / 52 without the load current. The untrimmed nulls of +11.16 / +11.06 ps
(N = 12) and +10.13 / +10.30 ps (N = 24) lie within 0.4 ps of the first
reading's ring deck check at 0.2 ps (+11.17 / +11.46 and +10.12 /
+10.26 ps). This bench runs no such check, so the ring deck's close-run
nulls at 0.8 ps are the direct comparison left (section 5).

### Replay decks on their step at ff_cold

A CI run at commit 8485d5e (2026-12-21) stopped the ring bench at ff_cold
in the replay's coarse scan at N = 24 (trimscan/coarse_n24), on "timestep
too small" at 2.0 ps, on the reference edge of the lag pair's dropped edge.
A copy of such a deck ran through at 1.0 ps. A replay deck that stopped
on its step was then run once more at half the step on its own, because
the replay holds no ring whose frequency would move with the step. With
the load current the coarse decks stopped the same way, and a search deck
at 2.0 ps then met the ring 0.27 ps from the centre that the coarse deck's
timing at 1.0 ps had planned, over the 0.2 ps allowed, so the bench failed
(section 5). Every replay deck after one that stops now runs at half the
step as well, and so does any deck of the same batch that ran through at
the full step, so that the timing read in one deck places the drops of the
next at the same step. A replay deck that stops at half the step fails the
bench. Ring decks still share one step a corner, and the whole sequence
runs again at half the step if one of them stops.

## 5. Results

Table 4 lists the ring bench's figures with the load current read on the
load deck (`signoff sim signoff/tileclock.toml ring --corner CORNER`,
2026-12-21, schematic, nominal devices, one corner at a time). ss_hot ran
before the change by which a stopped replay deck halves the step for every
replay deck after it. No replay deck stopped there, so it ran the same
decks as the bench runs now. ff_cold and tt ran at commit 8891201. At ff_cold both coarse decks
stopped at 2.0 ps, and every replay deck from them on ran at 1.0 ps, while
the ring decks kept 2.0 ps. A first ff_cold run at the earlier retry, in
which only the stopped deck took the half step, failed when a search deck
at 2.0 ps met the ring 0.27 ps from the centre that the coarse deck's
timing at 1.0 ps had planned, over the 0.2 ps allowed. Its fine scan at
2.0 ps read the untrimmed null at N = 12 at -7.25 / -8.05 ps, against
-6.72 / -6.72 ps at 1.0 ps, so the replay's null moves with the step by up
to 1.3 ps at ff_cold. Nulls are in ps after the lock point, and the residual
is the null at the chosen code less the centre of the lock range, read to
0.2 ps. The search stores the lowest code that reads slow at the centre, so
the null lies up to one step (0.41 to 0.43 ps) after the centre, and the
residual scan's steps add up to 0.1 ps. Up to three ngspice runs of other
worktrees shared the machine throughout, so the CPU times run high against
Table 3's first row. The parts outside the trim scans took 1.1 (tt), 1.5
(ss_hot) and 1.4 (ff_cold) times as long as there.

Table 4. Trim figures of the ring bench with the load current (schematic).

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| source resistance, N = 12 / 24 (ohm) | 463 / 332 | 728 / 504 | 305 / 267 |
| load charge swing on p0, N = 12 / 24 (fC) | 1.13 / 1.35 | 0.91 / 1.13 | 1.42 / 1.52 |
| peak source correction on p0, N = 12 / 24 (mV) | 7.9 / 13.1 | 9.4 / 16.4 | 6.6 / 12.8 |
| untrimmed null, N = 12, lock points a / b (ps) | -0.16 / -0.08 | +11.16 / +11.06 | -6.87 / -6.42 |
| untrimmed null, N = 24, a / b (ps) | -1.14 / -0.98 | +10.13 / +10.30 | -5.21 / -5.89 |
| ring deck's own null at code 64, N = 12, a / b (ps) | +0.49 / -0.16 | +11.63 / +11.09 | -7.69 / -7.10 |
| ring deck's own null at code 64, N = 24, a / b (ps) | -0.90 / -0.86 | +11.05 / +11.18 | -5.84 / -5.81 |
| trim step, N = 12 / 24 (ps a code) | 0.407 / 0.390 | 0.407 / 0.398 | 0.432 / 0.432 |
| centre of the lock range against N f_ref, N = 12 / 24 (MHz) | +3.04 / +1.63 | +6.57 / +8.43 | +0.34 / +4.84 |
| centre after the lock point, N = 12 / 24, a (ps) | +4.49 / +1.22 | +9.57 / +6.20 | +0.50 / +3.55 |
| chosen code, N = 12, a / b | 75 / 75 | 60 / 60 | 82 / 82 |
| chosen code, N = 24, a / b | 71 / 71 | 55 / 55 | 86 / 86 |
| residual, N = 12, a / b (ps) | +0.50 / +0.50 | +0.50 / +0.50 | +0.50 / +0.50 |
| residual, N = 24, a / b (ps) | +0.10 / +0.30 | +0.30 / +0.30 | +0.50 / +0.50 |
| sampler_null_ps, worst residual (limit 1) | 0.50 | 0.50 | 0.50 |
| decision_errors, of eight (limit 0) | 0 | 0 | 0 |
| lock range, N = 12 / 24 (MHz) | 52.46 / 55.32 | 59.99 / 66.98 | 47.14 / 56.79 |
| step_ratio, N = 12 / 24 | 0.0105 / 0.0225 | 0.0113 / 0.0219 | 0.0108 / 0.0272 |
| step of the ring decks / replay decks (ps) | 3.3 / 3.3 | 3.3 / 3.3 | 2.0 / 1.0 |
| CPU s of the bench (trim scans, decisions) | 1093 (256, 184) | 1200 (313, 222) | 2298 (951, 338) |
| CPU minutes of the bench | 18.2 | 20.0 | 38.3 |
| wall s | 645 | 701 | 1348 |

The ring deck's own nulls come from its close runs at 0.8 ps steps, with
the sampler clock's lag taken from the decision runs. They read up to
0.9 ps later than the replay at ss_hot, N = 24, where the first reading's
0.2 ps check on the ring deck had met the replay within 0.11 ps, so they
bound the replay only to about a step of their scan.

The ring bench without the load current (Table 3, first row) read the
untrimmed null at +12.77 / +12.67 and +10.94 / +11.11 ps at ss_hot and
-6.67 / -6.22 and -5.89 / -5.87 ps at ff_cold, and stored codes 56 / 56 and
53 / 52 (ss_hot) and 80 / 80 at both ratios (ff_cold). Before the trim the
CI run read four of eight decisions wrong at every corner.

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

The replay decks at ff_cold run at half the ring decks' step, because the
coarse decks stop at 2.0 ps on the lag pair's dropped edge, and the
replay's null moves by up to 1.3 ps between the two steps. The cause of
the stop is not found. The trim scans took 951 CPU s at ff_cold against
298 before the load current. The trim is searched at the nominal devices
only here, and over the five seeds by make ring-mismatch. The model bench
fits the untrimmed nulls and the step itself at N = 24, and the loop bench's
logic drives the trim from preset trims of the same fit (note "Sampler
nulls fitted by the model and loop benches"). No ring deck in this bench
scans its null at 0.2 ps, so the replay is compared with the ring deck only
to the close runs' 0.8 ps.

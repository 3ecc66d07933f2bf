# Sampler clock trims for the null

With bb_clk taken from p3 through a replica of the pulse gate and an
inverter, the ring bench read the sampler null at the nominal devices
2.7 to 4.0 ps before the lock point at tt, and four of the eight
dropped-edge decisions pointed the tracker the wrong way at every corner.
Table 1 lists those figures, which are the starting point of the trials
below (`signoff sim ring` before the trials, schematic, not run again here).

Table 1. Sampler null before the trim, ps (ring bench, schematic).

| Corner  | N = 12, a | N = 12, b | N = 24, a | N = 24, b | decision_errors |
|---------|-----------|-----------|-----------|-----------|-----------------|
| tt      | -3.39     | -2.70     | -4.04     | -4.02     | 4               |
| ss_hot  | -1.57     | -1.41     | -3.85     | -3.69     | 4               |
| ff_cold | -2.27     | -1.69     | -1.22     | -1.23     | 4               |

## 1. Direction of the trim

The bench gives each dropped edge the phase the ring has at the pulse
centre, and the sampler flips at a fixed ring phase at its own clock edge.
A later bb_clk therefore moves the null to a smaller phase, away from the
lock point. The first trial confirmed this. The two always-on stack devices
of the replica were halved (Nnr2 and Nnr3 at 8 fins) and the output
inverter cut to 2 fins, which made bb_clk 1.26 ps later at the reference
rate (6.84 ps at N = 12 and 7.01 ps at N = 24, against 5.58 and 5.76 ps).
The null moved to -3.49 and -3.66 ps at N = 12 and -4.89 and -4.85 ps at
N = 24 (tt, run tryA_tt), with decision_errors = 4. The trim was reverted.

## 2. Sizing on the pulse generator alone

Widening the replica's stack and output devices brings bb_clk earlier by
0.9 ps at most, against the 3 ps needed, so the second trial removed the
second gate. The sampler clock was taken from a single inverter on n3, which
falls as p3 rises. The balancing inverter that sat on n3 (4 and 8 fins)
was moved to p3, and a
1-fin PMOS with source and drain on vdd made up the gate load of n3, so the
two rails of stage 3 saw the same load. The pull-up of the inverter
was cut to 3 fins to hold back some of the 3.5 ps that a 4-fin pull-up
gained at tt, because the same change gained 5.6 ps at ss_hot, where the
null needs the least correction.

The sizes were chosen on a scratch deck of the pulse generator with its
reference buffer, the kit driver and the sampler as the bb_clk load, with
the sampler inputs held at fixed levels. Table 2 lists the pulse width at
inj_p and the lag of the bb_clk rise behind the pulse centre there. The
lags are those of close edges and are not the reference-rate lags of the
ring bench.

Table 2. Pulse width and bb_clk lag on the scratch deck, ps (schematic).

| Sampler clock                            | tt width | tt lag | ss_hot width | ss_hot lag | ff_cold width | ff_cold lag |
|------------------------------------------|----------|--------|--------------|------------|---------------|-------------|
| replica, stack 16 fins, output 3 fins    | 27.71    | 6.80   | 37.70        | 9.84       | 21.87         | 5.03        |
| replica, stack 8 fins, output 2 fins     | 27.69    | 8.16   |              |            |               |             |
| replica, stack 64 fins, output 3 fins    | 27.76    | 5.99   |              |            |               |             |
| inverter on n3, pull-up 4 fins           | 27.57    | 3.32   | 37.51        | 4.28       | 21.76         | 2.98        |
| inverter on n3, pull-up 3 fins, no dummy | 27.07    | 4.17   | 36.84        | 5.51       | 21.37         | 3.62        |
| inverter on n3, pull-up 3 fins, dummy    | 27.42    | 4.28   | 37.31        | 5.66       | 21.65         | 3.71        |

The last row is the second trial. Its pulse is 0.3 ps narrower
than before at tt and 0.4 ps at ss_hot, most likely because the dummy gate
carries no Miller charge from a switching drain. In the ring bench's sweep decks at tt the mean width read
27.63 ps at N = 24 and 28.05 ps at N = 12 against 28.03 and 28.51 ps with
the replica (runs tryB_tt and tryA_tt, whose replica trim moved the width by
under 0.05 ps on the scratch deck).

## 3. Results

Table 3 lists the ring bench with the second trial. At tt the reference-rate
lag of bb_clk fell to 3.08 ps at N = 12 and 3.21 ps at N = 24, every
dropped-edge decision had the right sign, and the nulls read within 1 ps of
the lock point at N = 12 and 1.4 ps before it at N = 24. One lock-point run
at N = 12 missed the null and was planned again. The nominal lock range
moved from 51.87 to 51.69 MHz at N = 12 and from 54.32 to 53.77 MHz at
N = 24. Seed 1 at N = 12 met its greatest pull 0.05 cycle before the
planned phase and read a pull of 0.011 cycle, which made the least seeded
lock range 24.7 MHz against 45.4 MHz and step_ratio_n12 0.0211 against
0.0115. The seeded draws fall on other devices once the pulse generator's
device list changes, so this seed is not the same mismatch as before, and
its range is a lower bound of the kind noted for the peak decks.

Table 3. Sampler null with bb_clk from one inverter on n3, ps (ring bench,
schematic).

| Corner  | Run      | N = 12, a | N = 12, b | N = 24, a | N = 24, b | decision_errors | CPU s  |
|---------|----------|-----------|-----------|-----------|-----------|-----------------|--------|
| tt      | tryB_tt  | -0.03     | -0.23     | -1.42     | -1.39     | 0               | 1085   |
| ss_hot  | tryB_ss  | +1.36     | +1.49     | +0.15     | -0.09     | 0               | 950    |

At ss_hot the lag fell to 4.69 and 4.75 ps, and the null lay after the
lock point at N = 12, by 1.5 ps, against 1.6 ps before it with the
replica. The worst null improved from 4.04 to 1.42 ps at tt and from 3.85
to 1.49 ps at ss_hot, so the 1 ps budget is still missed at both. The
spread between the two ratios at ss_hot (2.3 ps with the replica, 1.6 ps
with the second trial) leaves no single delay that holds all four nulls within 1 ps there.
At ff_cold no ring bench run was completed with the second trial. The
scratch deck moved bb_clk 1.3 ps earlier there, which would put the nulls
near -1.0 and -0.4 ps at N = 12 and +0.1 ps at N = 24, if they move by the
scratch deck's lag about as they did at tt (2.5 ps of lag, 2.5 to 3.4 ps of
null) and ss_hot (4.2 ps of lag, 2.9 to 4.0 ps of null).

Table 4 lists the lock ranges and step ratios against the runs before the
change (run tryA_tt for tt, whose nominal figures are those of the replica
within the noise, and note "Crossing of the one-pulse deck at ss_hot" for
ss_hot). The nominal lock ranges stayed within 0.6 MHz. The least seeded
ranges fell, each time at seed 1 of N = 12, whose greatest pull was met
0.05 to 0.06 cycle before its planned phase (0.2450 against 0.2955 at tt,
0.2731 against 0.3295 at ss_hot). The delvtrand draws land on other devices
once the pulse generator's device list changes, so seed 1 is not the same
mismatch as before, and no run separated the planning error from a real
loss of range.

Table 4. Lock ranges and step ratios (ring bench, schematic).

| Figure                           | tt before | tt now | ss_hot before | ss_hot now |
|----------------------------------|-----------|--------|---------------|------------|
| lock range, N = 12 (MHz)         | 51.87     | 51.69  | 59.75         | 59.62      |
| lock range, N = 24 (MHz)         | 54.32     | 53.77  | 66.48         | 66.44      |
| least seeded range, N = 12 (MHz) | 45.37     | 24.68  | 55.60         | 44.22      |
| least seeded range, N = 24 (MHz) | 46.52     | 45.79  | 60.95         | 56.72      |
| step_ratio, N = 12               | 0.0115    | 0.0211 | 0.0117        | 0.0147     |
| step_ratio, N = 24               | 0.0235    | 0.0238 | 0.0232        | 0.0250     |

The null is read to 0.8 ps at N = 24 and 1.6 ps at N = 12 in these runs,
and it is known only to 1 to 2 ps at the bench's time step (note "Sampler
null moved between ring bench runs at tt").

Table 5 lists the cost of the runs made for this note.

Table 5. CPU and wall time of the ring bench runs.

| Run      | Sampler clock                         | Corner | CPU s | Wall s |
|----------|---------------------------------------|--------|-------|--------|
| tryA_tt  | replica, stack 8 fins, output 2 fins  | tt     | 788   | 455    |
| tryB_tt  | inverter on n3, pull-up 3 fins, dummy | tt     | 1085  | 687    |
| tryB_ss  | inverter on n3, pull-up 3 fins, dummy | ss_hot | 950   | 556    |

## 4. Outcome

The second trial was not kept, and pulse_gen keeps the replica gate of
Table 1. It brought every dropped-edge decision to the right sign at tt and
ss_hot and cut the worst null to 1.4 and 1.5 ps, but it was not run at
ff_cold, it narrowed the pulse by 0.4 ps in the ring decks, and the least
seeded lock range and step_ratio at N = 12 moved at both corners run. To
take it up, the ring bench must be run at ff_cold and seed 1 at N = 12 must
be run with its peak pulses placed on its own timeline, to show whether the
range it lost is real.

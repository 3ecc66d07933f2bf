# Sampler null off the lock point, and wide with mismatch

The ring bench measures the sampler null against the lock point on the
schematic of the ring with its loads, ref_buf, pulse_gen, inj_switch and
both samplers. The lock point is where a pulse gives no phase change,
interpolated between two pulses placed 0.02 cycle either side of it. The
null is where bb_early XOR bb_pol changes on dropped edges scanned across
it in steps of 0.8 ps, each edge's phase taken against the pulse centre
that the same reference edge would have given (note "Close reference edges
moved the sampler clock"). A negative null means that the sampler changes
its decision before the ring reaches the lock point. Table 1 lists the
results of `signoff sim ring` at tt, with five delvtrand seeds (30 mV for
one fin at 20 nm), each read to about 0.8 ps.

Table 1. Sampler null against the lock point, ps (tt, schematic).

| Devices | N = 12, point a | N = 12, point b | N = 24, point a | N = 24, point b |
|---------|-----------------|-----------------|-----------------|-----------------|
| nominal | -0.95           | -1.04           | -2.72           | -2.71           |
| seed 1  | -8.36           | -1.22           | -7.07           | -4.66           |
| seed 2  | -0.77           | -1.68           | -3.98           | -3.94           |
| seed 3  | +0.81           | -5.77           | -2.20           | -5.19           |
| seed 4  | +1.14           | -6.84           | -3.10           | -5.75           |
| seed 5  | -1.79           | -0.22           | -3.04           | -2.24           |

Table 2 lists the same at ss_hot. Seed 3 gave no null at point a of
N = 12 (its scan lay wholly after the null after two runs) and no lock
point at point b of N = 24 (its two pulses did not bracket it).

Table 2. Sampler null against the lock point, ps (ss_hot, schematic).

| Devices | N = 12, point a | N = 12, point b | N = 24, point a | N = 24, point b |
|---------|-----------------|-----------------|-----------------|-----------------|
| nominal | -1.66           | -1.51           | -3.73           | -3.64           |
| seed 1  | -11.10          | -0.27           | -8.58           | -6.23           |
| seed 2  | -1.58           | -1.48           | -3.29           | -3.20           |
| seed 3  | none            | -6.97           | -2.31           | none            |
| seed 4  | +4.52           | -9.48           | -3.14           | -6.28           |
| seed 5  | -2.28           | -0.72           | -3.57           | -2.83           |

The budget is 1 ps at every corner with mismatch. At the nominal devices
the null misses it at N = 24 by 1.7 ps, and the seeds spread it over about
9 ps. The decision runs show the effect on the tracker: with F two codes
above the code for 6.0 GHz the ring runs 2.3 MHz slow and, in lock, meets
the pulse 1.7 ps before the lock point, which is still after the null, so
the dropped edge reads fast at both lock points and the tracker would raise
F further (decision_errors = 2 at tt and at ss_hot, where the ring runs
3.2 MHz slow). At N = 12, and at N = 24 with F two codes below, every sign
was right.

Two causes are seen. At the reference rate bb_clk of a dropped edge comes
5.95 ps after the centre that a pulse on the same edge has at 6.0 GHz, and
5.33 ps at 3.0 GHz, against the 7.3 ps after the pulse centre to which the
replica was set in the earlier placement (note "Sampler clock placed at the
pulse centre"), which was read on pulsed edges. So the null moves with the
state of inj_en, and the replica no longer places it on the lock point. The
spread with mismatch comes from the StrongARM input pairs and hold switches,
two-fin and four-fin devices at the least length, whose offsets (about 21
and 15 mV at one sigma) divided by the slope of the stage-0 difference at
its crossing come to several picoseconds.

The seeded nulls cost about 1,100 CPU s a corner, a run to the first
pulse and one or two lock-point runs for every seed and ratio, so they are
no longer part of the ring bench in CI. `make ring-mismatch CORNER=tt` runs
the bench's mismatch mode at one corner (scripts/ring_mismatch.tcl, run
folder build/ring_mismatch), which reads the null at the nominal devices
and at every seed as Tables 1 and 2 do. The CI bench reads the null at the
nominal devices only, prints it as sampler_null_ps and says on its output
that the seeds are left to this target, and its seeds give the lock range
at the response's peaks. Tables 1 and 2 were made by the bench before the
split, with the same decks and steps of 3.4 ps.

No circuit was changed here. The figures stand as the ring bench's
sampler_null_ps and decision_errors, and the rows that depend on them
(the spur budget and the review cases on the sampler null and the
dropped-edge decisions) remain open.

# Sampler trim over the mismatch seeds

## 1. Measurement

Calibration stores one trim code for each lock point of each ratio, so
with mismatch the sampler null that matters is the one left after the
trim. `make ring-mismatch CORNER=c` runs the ring bench's mismatch mode at
one corner (scripts/ring_mismatch.tcl, run folder build/ring_mismatch/c).
After the nominal sequence, each of the five delvtrand seeds (1 to 5,
30 mV for one fin at 20 nm, on every transistor of the blocks) runs three
steps at N = 12 and N = 24:

1. A short deck of the seeded ring deck, which drops a reference edge five
   ring cycles before its pulse (note "Seeded runs missed their lock
   points").
2. The lock-point run on the seeded ring deck. Its pulses give the seed's
   lock points and lock range, and its scans give the null at code 64 on
   the ring deck, the figure the target gave before.
3. The trim search of the ring bench on the sampler deck (note "Timing
   sampler trim", section 3), with the seed's own cells on every device
   of bb_sampler, pulse_gen, ref_buf and inj_switch. The replay is the free
   cycle of the seeded ring from step 1, and the source resistance is read
   on the seed's copy of stage 0.

The seed's lock range comes from the peak pulses of its lock-point run,
and its centre sets the frequency at which the trim is searched. The
lock-point run holds only the pulses 0.02 cycle either side of each lock
point and those at the peaks, so the phase that holds the centre is read
on the nominal branch, moved to the seed's lock point and scaled by the
ratio of the seed's slope at the lock point to the nominal one. The
residual is the null at the chosen code less that phase. It is read to
0.2 ps, and to 0.4 ps where the scan at the chosen code (0.8 ps either
side of the centre) missed the null and was run again over 6.4 ps on the
side where the null lay. The margin is the number of codes from the chosen
code to the nearer end of the trim (0 or 127). A seed and ratio whose
search fails are printed with the message and counted, and the target then
exits non-zero after printing every other figure.

Table 1 lists the figures that the target prints for each seed and ratio,
with NAME as seedS_nN and P the lock point (a or b).

Table 1. Figures of make ring-mismatch.

| Figure | Meaning |
|--------|---------|
| NAME_P_null_untrimmed_ps | null at code 64 on the sampler deck, ps after the lock point |
| NAME_P_trim_centre_ps | phase that holds the centre of the seed's lock range, ps after the lock point |
| NAME_P_trim_code | code that the search stores |
| NAME_P_trim_margin | codes to the nearer end of the trim |
| NAME_P_trim_residual_ps | null at the chosen code less the centre |
| NAME_P_residual_read_ps | resolution of the residual |
| NAME_P_within | 1 when the residual is 1 ps or less |
| NAME_P_slope_ratio | slope of the seed's response at the lock point over the nominal |
| NAME_trim_step_ps, NAME_centre_offset_mhz | trim step, centre of the seed's lock range against N f_ref |
| sampler_null_seeds_ps, sampler_null_seeds_misses | worst residual magnitude over the seeds, and residuals over 1 ps |
| trim_margin_seeds, seed_trim_failures | least margin over the seeds, and seeds and ratios without a trim |

## 2. Results

Table 2 lists the run at tt (`make ring-mismatch CORNER=tt DECKS=1`,
2026-12-21, schematic, commit 852f0ad). Nulls and centres are in ps after
the lock point. The ring deck's null is the lock-point run's scan at code
64, read to about 0.8 ps. Every residual over 0.8 ps comes from the wider
scan and is read to 0.4 ps, so the three of +0.99 to +1.00 ps lie between
about +0.8 and +1.2 ps. A row marked failed has no trim, and its message
is given below the table.

Table 2. Sampler null and trim over the seeds at tt (schematic).

| Devices | N | Point | Untrimmed, sampler deck | Code 64, ring deck | Centre | Code | Margin | Residual | Within 1 ps |
|---------|----|---|-------|-------|-------|----|----|-------|-----|
| nominal | 12 | a | +1.44 | +0.56 | +4.49 | 71 | 56 | +0.10 | yes |
| nominal | 12 | b | +1.52 | -0.06 | +4.49 | 71 | 56 | +0.10 | yes |
| nominal | 24 | a | -0.33 | -0.91 | +1.22 | 66 | 61 | +0.10 | yes |
| nominal | 24 | b | -0.17 | -0.86 | +1.22 | 66 | 61 | +0.10 | yes |
| seed 1  | 12 | a | -7.41 | before -7.26 | +3.82 | failed | | | no |
| seed 1  | 12 | b | +7.79 | +7.10 | +3.77 | failed | | | no |
| seed 1  | 24 | a | -4.15 | -4.25 | +0.33 | 78 | 49 | +1.00 | no |
| seed 1  | 24 | b | +0.65 | +0.13 | +0.32 | 62 | 62 | +0.50 | yes |
| seed 2  | 12 | a | -8.97 | before -7.28 | +3.85 | failed | | | no |
| seed 2  | 12 | b | +7.03 | +6.28 | +3.82 | failed | | | no |
| seed 2  | 24 | a | -5.75 | -5.99 | +0.63 | 76 | 51 | +0.10 | yes |
| seed 2  | 24 | b | +2.25 | +1.76 | +0.62 | 63 | 63 | +1.00 | no |
| seed 3  | 12 | a | -1.79 | -3.23 | +2.90 | 75 | 52 | +0.30 | yes |
| seed 3  | 12 | b | +1.42 | +0.43 | +2.85 | 66 | 61 | +1.80 | no |
| seed 3  | 24 | a | -0.96 | -1.60 | +0.05 | 68 | 59 | +0.10 | yes |
| seed 3  | 24 | b | +0.64 | +0.15 | +0.04 | 64 | 63 | +0.50 | yes |
| seed 4  | 12 | a | +2.19 | +1.05 | +5.38 | failed | | | no |
| seed 4  | 12 | b | +5.39 | +4.14 | +5.43 | failed | | | no |
| seed 4  | 24 | a | +0.64 | -0.01 | +1.76 | 69 | 58 | +0.99 | yes |
| seed 4  | 24 | b | +1.44 | +0.87 | +1.75 | 65 | 62 | +0.30 | yes |
| seed 5  | 12 | a | -2.62 | -4.07 | +4.52 | 87 | 40 | +1.40 | no |
| seed 5  | 12 | b | +2.98 | +1.99 | +4.54 | 68 | 59 | +0.10 | yes |
| seed 5  | 24 | a | -3.42 | -4.25 | +1.42 | failed | | | no |
| seed 5  | 24 | b | -1.02 | -1.55 | +1.41 | failed | | | no |

The failed searches stopped as follows:

- Seed 1, N = 12: at lock point b the decision at the centre read fast
  again at code 58 above slow at code 56 (not monotonic).
- Seed 2, N = 12: at lock point a, fast again at code 97 above slow at 93.
- Seed 4, N = 12: at lock point a, fast again at code 76 above slow at 73.
- Seed 5, N = 24: the sampler clocks of the first search deck's drops
  spread over 0.440 ps, against the scan's limit of 0.3 ps.

Of the 12 lock points that gave a trim, 4 leave more than 1 ps (worst
+1.80 ps, seed 3, N = 12, point b), and the least margin is 40 codes
(seed 5, N = 12, point a), so no seed came near an end of the trim. Every
residual is positive, because the search stores the lowest code that
reads slow at the centre. The code that the search stored differs from
the code that the untrimmed null and the step put on the centre by up to
6 codes (seed 5, N = 12, point a: 87 against 81), where the nominal
devices differ by 2 (note "Timing sampler trim", Table 3). The seed's
centre read on its own pulses agreed with the scaled nominal branch
within 0.0002 cycle for every seed, and the nominal devices read as a
seed give the bench's own centres within 0.0004 cycle.

The run took 5,776 CPU s (user and system) and 96 minutes of wall time
with one deck at a time, with another corner's run beside it on a shared
machine: 3,152 CPU s for the seeds' trims and 1,613 for their short and
lock-point decks. At 852f0ad a failed search of one ratio also ran the
other ratio again alone. At 7ab429c only the ratio that the failure does
not name runs again.

The ff_cold run (commit d3829a8) was stopped unfinished. Its nominal
sequence ran through with the coarse deck of N = 24 at 1.0 ps and every
later deck of that ratio at 1.0 ps: untrimmed nulls -6.67 / -6.22 ps
(N = 12) and -5.20 / -5.08 ps (N = 24), centres +0.50 and +3.55 ps, step
0.432 ps a code, codes 80 and 84, and all eight dropped-edge decisions
right. A seeded deck (seed 4, N = 12) then stopped on "timestep too
small" at 2.0 ps, which makes the bench run its whole sequence again at
half the step, and the run was ended there. ss_hot was not run.

## 3. Design failures

### Output pipe of the target

scripts/ring_mismatch.tcl passed the bench's output to tee with `2>@1`
ahead of the pipe, which Tcl's exec refuses ("must specify "2>@1" as last
word in command"), so the target stopped before the bench started. Both
streams now go to tee through `|&`.

### Trimmed null beyond the residual scan

In a first run of seed 1 alone at N = 24 (tt), the search stored code 78
at lock point a, three codes above the 75 that the step's line gives
(untrimmed null -4.15 ps, centre +0.33 ps, 0.407 ps a code). Every drop of
the residual scan from -0.47 to +1.13 ps read slow, so the residual was
more than +0.8 ps and the seed had no figure. A residual scan that lies
wholly on one side of its null is now run again from the centre out to
6.4 ps on that side in 0.4 ps steps. This also holds for the nominal
devices in the ring bench.

### Coarse deck at half the step

At ff_cold the coarse deck of N = 24 stopped on "timestep too small" at
2.0 ps and ran through at 1.0 ps. It read the sampler clock 50.07 ps after
its source edge, against 50.31 ps in the decks after it at 2.0 ps, and the
drops of the trim search, placed by the coarse deck's clock, met the ring
0.25 ps (0.0015 cycle) from the centre. The search keeps only drops within
0.001 cycle of the centre, found none, and the bench stopped with "no
decisions to search". The later decks of a label now run at the step of
its coarse deck.

## 4. Open

The seeded half of the 1 ps row of architecture Table 1 is not met at tt,
and ss_hot and ff_cold have no seeded figures. The non-monotonic
searches and the codes up to 6 away from the line appear only in seeds
whose two lock points need codes well apart (8 to 40 codes at N = 12), and
never at the nominal devices, whose lock points share one code. The
search and residual decks alternate the two lock points' drops, so the
trim lines switch by that many codes 0.2 ns before nearly every dropped
edge, while in operation the trim holds one code through a lock. This
cause is suspected and was not simulated. A search deck that takes each
lock point's drops in a run of its own, or moves the trim lines earlier in
the low time, would show it. The ff_cold seeds need the sequence at half
the step (about twice the 96 minutes of tt with one deck).

Runs at ss_hot and ff_cold with the load current in the replay (`make ring-mismatch CORNER=ss_hot DECKS=1` and the same at ff_cold, on the revision of the CI run of commit c1c0a7e, 2026-12-21) were started beside that CI run. Both were stopped after 72 minutes, ss_hot in the trim search of seed 2 and ff_cold still in its nominal part, because the two had been started as one process group and the stop of the ff_cold run, which could not end that day, took the ss_hot run with it. Neither printed a seeded figure. ss_hot was started again alone with two decks at a time and was stopped after 33 minutes, in the trim search of seed 1, so that the whole CI run of the next revision would not share the machine with it. ss_hot and ff_cold still have no seeded figure; each needs a run of its own of 1.5 to 3 hours.

# Table residual after a full ramp

The code table keeps every stored entry on its target while the active
entry tracks temperature, and architecture Table 1 allows 10 MHz at 6.0 GHz
after a full ramp in either direction. The model bench measures it as the
distance of the N = 24 entry from 6.0 GHz at the end of the 1 ms ramp at
N = 12, the active entry in band 3 and the N = 24 entry in band 0.

Table 1 lists the attempts.

| Attempt | Change | Residual |
|---------|--------|----------|
| 1 | temperature factors per process class and band instead of one per code position (doc/notes/logic_shadow_factors.md) | 3.6 MHz in the logic testbench on typed figures; 14.2 MHz in the model bench on the typed figures, whose fit differed from the factors' |
| 2 | factors and the real-number model's tables printed from the same block fits (scripts/ring_tables.tcl), and the slope ratio corrected for each band's slope growth over the temperature progress since calibration | 2.4 to 8.5 MHz in the logic testbench at the three fits, both directions (one-off runs); 12.5 (tt), 24.1 (ss_hot) and 7.4 MHz (ff_cold) in the model bench (CI run) |
| 3 | each entry's band slope scaled by the fine step at its own code, from a third row of six points per process class and band | 16.4 (tt), 28.4 (ss_hot) and 7.1 MHz (ff_cold); one-off runs of ramp_up_n12 and ramp_down_n12 with the CI run's fitted parameters |
| 4 | with the centring, each band's bottom counted over four count windows, so the slopes do not carry the bottom count's rounding | 4.6 (tt), 10.4 (ss_hot) and 9.4 MHz (ff_cold), from 19.9 MHz at ss_hot before; kept |
| 5 | attempt 4, and the progress p counted in a band span of 45 x equiv + 189 fine steps instead of 45 x 112 + 189 | 5.6 (tt), 8.3 (ss_hot) and 11.8 MHz (ff_cold), with a relock of 104 ns after the ramp at ff_cold; taken back |

## Calibrated table

The calibrated table is already off by more than the table's share. The
tracker holds the ring where bb_early changes, and in the model that is
where the ring phase is 0 or 1/2 at the pulse, while the pull is zero at
the fitted lock point, 0.467 (tt), 0.447 (ss_hot) and 0.472 (ff_cold)
cycle. The pull between the two must be made up by a free-running offset
of the pull's slope times that distance times f_ref, 7.3, 11.8 and 6.4 MHz,
and every entry is stored at the code that the tracker holds. Table 2
compares this with the entries of the CI run's ramp runs straight after
calibration, read with the model's own f_fr.

| Corner | Offset from the fit (MHz) | Calibrated entries, all seven (MHz) |
|---|---|---|
| tt | 7.3 | 6.1 to 7.8 |
| ss_hot | 11.8 | 10.8 to 11.6 |
| ff_cold | 6.4 | 5.5 to 8.4 |

At ss_hot the calibrated N = 24 entry is 11.2 MHz from 6.0 GHz before any
ramp, so no shadow update can meet 10 MHz there. The distance between the
timing sampler's decision and the lock point is 5.5 ps (tt), 8.9 ps
(ss_hot) and 4.7 ps (ff_cold) at 6.0 GHz in the model's fit. It is the
model's form of the sampler null, which the ring bench puts at 4.0 ps at
tt on transistors against 1 ps in architecture Table 1, and the offset
closes only with that.

## Third attempt

The fits measure the fine step at both coarse ends of every band, and the
model takes it linear in C between them. The third attempt scaled each
band's mean slope by that step over the mean, at six points of x as the
temperature factors, taken as the mean of -20 and 110 °C. Within one
process class the shape moves by at most 1.2% along a band and between
bands.

Table 3 gives the residual of the N = 24 entry in each run. The ramps up
improved and the ramps down, which set the row, grew by 4 MHz at tt and
ss_hot. At ss_hot after the ramp down the N = 20 and 22 entries reached 22
MHz as well, and 144 changes did not hold instead of 48.

| Corner | Attempt 2, up (MHz) | Attempt 2, down (MHz) | Attempt 3, up (MHz) | Attempt 3, down (MHz) |
|---|---|---|---|---|
| tt | 6.6 | 12.5 | 2.7 | 16.4 |
| ss_hot | 9.8 | 24.1 | -0.2 | 28.4 |
| ff_cold | -7.4 | 6.0 | -2.2 | 7.1 |

A continuous model of the update against the model's f_fr, with the logic's
factors and the calibrated codes of the CI run (a script outside the
project, not kept), gave the ramps down at tt and ss_hot within 2.5 MHz of
the bench (27.2 MHz at ss_hot and 16.6 at tt for the third attempt), while
at ff_cold and for the ramps up it differed by up to 8 MHz. In that model
the largest error after the calibrated offset comes from rollover. A stored entry rolls C with the learned coarse
equivalent, which is the active entry's, while the model's equivalent
differs by 0.3 to 1 fine step between bands, and the N = 24 entry rolls
about nine times over a ramp. Rolling with each entry's own equivalent
moved the N = 24 entry at ss_hot after the ramp down from 21.6 to 13.0 MHz
in that model. The per-code slope alone made it worse, because it removed
an error of the slope that partly cancelled those of rollover and of the
temperature factors' interpolation.

In that model only the exact fine step and temperature slope at every
entry's own code, together with rollover by its own equivalent, kept tt
(8.0 MHz) and ff_cold (7.9 MHz) within the limit, and ss_hot still ended at
13.3 MHz from the calibrated offset alone.

The logic is back at the second attempt. The model bench with it and the
relock fix of doc/notes/model_relock_crawl.md gave the CI run's figures
again (signoff sim model at tt, ss_hot and ff_cold, 2026-12-20: 12.5, 24.1
and 7.4 MHz). The row stays open with them, and at ss_hot it cannot close
before the sampler null does.

## With the centring

The centring stores every entry at the middle of its lock range, which lies
(P_d - P_a) f_ref / 2 above N f_ref. With the pull fitted at ss_hot (P_a
0.100, P_d 0.168) that is 8.6 MHz, and every calibrated entry of the ramp
runs lay 8.4 to 9.7 MHz above N f_ref (4.2 to 5.1 at ff_cold, 0.9 to 2.0 at
tt). A perfect update keeps the N = 24 entry there, so at ss_hot the update
itself has only about 1.4 MHz of the 10 MHz, 0.15% of the entry's move of
about 950 MHz over a full ramp. The figures below are the entry's distance
from 6.0 GHz after each ramp, read from the tables that the model bench
prints at the first request, with the model's own f_fr (`signoff sim model`
at each corner, 2026-12-21, model).

| Run | ss_hot up | ss_hot down | tt up | tt down | ff_cold up | ff_cold down |
|---|---|---|---|---|---|---|
| before | +6.9 | +19.9 | | | | |
| attempt 4 | +9.8 | +10.4 | -2.5 | +4.6 | -5.7 | +9.4 |
| attempt 5 | +6.9 | +8.3 | -1.2 | +5.6 | -3.9 | +11.8 |

The slopes were the largest cause at ss_hot. Each band's slope came from
one 768-cycle window at either end, and its bottom count there is 215 (band
3) to 361 (band 0) at 110 °C, so one count moves a slope by 0.8%. In the
ramp down before the change the counted slopes of bands 3 and 0 were 46849
and 25787 (logic's units), against 46992 and 25701 from the fitted
frequencies, a ratio 0.64% low, and the N = 24 entry took that much too few
of its roughly 1,000 steps, about 7.5 MHz. The ramp up's counts happened to
lie within 0.02%. The bottoms are now counted over four windows (datasheet
section 5), which adds 9,216 cycles to calibration, and the ratio's error
is at most about 0.4%. In attempt 4 it was 0.23% high in the ramp down and
0.12% high in the ramp up. In the logic testbench's case relock_after_ramp
(typical fit, ramp up in locked) the worst stored entry went from 10.7 to
5.5 MHz with it, and ramp_during_calibration, whose rows all calibrate later
now, from 12.8 to 16.5 MHz (note "Centring under the 1 ms temperature
ramp").

A replay of the update against the fitted model (a script outside the
project, not kept), given the run's calibrated codes, the logged learned
equivalent and the counted slopes, gave +8.7 / +20.4, +10.1 / +10.9 and
+7.7 / +9.1 MHz at ss_hot (up / down) for the three runs of the table, within
1.8 MHz of the bench. With exact slopes it splits the rest into four parts
of several MHz each, all but the last changing sign with the ramp's
direction:

- Stored entries roll C with the learned equivalent, which follows band 3
  of the active entry (106.0 to 108.5 over the ramp down, logged from the
  logic in a one-off run with the same parameters), while band 0's own is 105.5 to 107.2 in the model. This alone is
  about -11 MHz after the ramp up and +11 after the ramp down at ss_hot.
- The temperature factors are ratios over the whole range, while the
  model's ln f bends at 45 °C by a different share at every code (the cold
  half is 0.56 to 0.58 of the range in band 0 and 0.60 to 0.62 in band 3).
  This is of the same order and of the other sign, and cancels most of the
  first.
- The band's mean slope stands for the fine step at the entry's own code
  and temperature.
- The progress p counts fine steps as if a band spanned 45 x 112 + 189 of
  them. The learned equivalent is about 107 at ss_hot, so p ends a full ramp
  at 0.96 and the slope-growth correction falls short, which moves the entry
  about 2 MHz faster after either ramp. At ff_cold the equivalent is 118, p
  ends at 1.05, and the entry moves 1.4 to 2.1 MHz slower.

Attempt 5 corrected the last part with the learned equivalent (45 x equiv,
formed by shift and add). It met at ss_hot, and took ff_cold's ramp down
from 9.4 to 11.8 MHz, which the replay had put 2.1 MHz higher, because there
the over-read p had hidden the first three parts. One change after that
ramp (N = 20 to 16) then relocked in 104 ns. It was taken back, and
its change is kept in doc/notes/attempts/progress_span_rtl.patch.
Only with all four parts corrected at once (each entry's own equivalent,
factors for each half of the range and the exact fine step) did the replay
keep both ramps within about 2 MHz of the calibrated entry at every corner,
which still leaves ss_hot at 9.5 to 10.5 MHz. The first three need the
temperature, which the logic does not have.

Attempt 4 leaves ss_hot 0.4 MHz over. The row stays open at ss_hot, where
the centring's own offset leaves the update less than the remaining
rounding of the slopes.

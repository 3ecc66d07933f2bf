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

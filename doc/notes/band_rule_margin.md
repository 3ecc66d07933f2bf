# Band rule: the benches compare log margins, the logic compares counts

## Failure

The merged loop bench applies the band rule to the band ends it measures and must run in the band that the logic's calibration picks for N = 24. At ff_cold it ran in band 1, while the model bench's calibration, which runs the logic of rtl/, picked band 2 (`signoff sim loop` and `signoff sim model`, ff_cold, 2026-12-21; model.cal_band_n24 = 2). At tt and ss_hot both took band 0.

## Cause

lib/tcl/bandrule.tcl, which the oscillator, ring, loop and model benches use, takes the band with the largest min(ln(hot top / (f + m)), ln((f - m) / cold bottom)), as datasheet section 3 states the rule. The sequencer (rtl/sequencer.sv) takes the largest min(hot top - (f + m), (f - m) - cold bottom) in counts, and also asks that the measured top and bottom lie more than one count beyond the target at the present temperature. At ff_cold bands 1 and 2 both serve 6.0 GHz with room to spare, and the two measures rank them the other way: band 1 has log margins 0.458 and 0.454 and spares of 3.49 and 2.18 GHz, band 2 has 0.353 and 0.626 and 2.55 and 2.78 GHz (band ends of the model bench's fits at -20 °C).

## Attempt: the benches take the logic's rule

The Tcl rule was changed to the logic's (smaller spare in hertz, one-count reach check), with tests of the ff_cold case. Every bench then took band 2 for 6.0 GHz at ff_cold, and each was run once there (`signoff sim ... --corner ff_cold`, 2026-12-21, schematic and model):

- osc: every row met, fmax in band 2 10.317 GHz, overlap_min 0.353;
- ring: fine_step_n12 and fine_step_n24 met (0.0133, 0.0280);
- model: with the pull, lag and split fitted at band 2, C 14, F 122, the cold start from the top code end ended in cal_fail on reference edge 24,231 (its calibration had ended on edge 16,729 with the pull fitted in band 1), so cal_errors read 8 and 168 of 336 ratio changes did not hold; relock_drift (92 ns), the drifts, headroom and table_residual (5.95 MHz) were met. The pull fitted in band 2 advances by up to 0.094 and delays by up to 0.132 ring cycle, against 0.100 and 0.112 in band 1.

The change would have turned two met model rows into misses, so it was taken back; the benches keep the datasheet's rule. Why calibration from the top end fails with the band 2 pull was not traced.

## Left open

The logic is to apply the datasheet's rule. Comparing the two log margins needs ratios, min(hot / (f + m), (f - m) / cold) for each band and the comparison with the best so far, which a serial shift-and-add multiplier can give in about 50 cycles a band, with the serialised arithmetic of architecture section 4. Until then the loop bench runs band 1 at ff_cold where calibration picks band 2, and signoff/pending says so (loop-band-ff_cold). The failing cold start with the band 2 pull stands as a case for the centring that architecture section 4 adds.

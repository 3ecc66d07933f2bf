# Stored entries drifted by the band's temperature factor

The first shadow update used one temperature factor per code position for
every band. In the logic testbench (tt fit, calibrated at -20 °C at
N = 12 with the active entry in band 3, then ramped to 110 °C in 1 ms) the
entries in bands 2, 1 and 0 ended 66 to 112 MHz off their targets, and
N = 18 to 22 relocked only through the offset check, in up to 528 ns. The
measured factor depends on the band as well as the code (at tt, C = 5,
F = 111: 1.2165, 1.2123 and 1.1963 for bands 1, 2 and 3), so an active
entry in band 3 moved 1.3 to 1.7% less than the others.

The factors are now kept per process class and band. Interpolating ln k
linearly between three codes left up to 2.4% of error, because 1/f, not
ln k, is linear in x = 112 C + F, so ln k is now held at x = 0, 1024, ...,
5120 and interpolated by a shift. A third fault passed the walk that
settles a freshly loaded entry on to the others as temperature. Those
steps are now ignored until the tracker first turns back.

After the fix the same ramp left every entry within 3.6 MHz (N = 24 within
3.5 MHz), with the first ring's tables in the testbench.

## Slope growth

Once the temperature factors and the testbench's ring were both taken from
the ring's block fits, the same ramp left band 3 within 0.5 MHz but band 2
18 to 20 MHz off, band 1 46 MHz and band 0 (N = 24) 54.3 MHz, and N = 22
relocked through the offset check in 216 ns. The update turns the active
entry's steps into an entry's own steps with the slopes of 1/f in x of the
two bands, and those slopes are counted at calibration. A band's slope
grows with temperature by a factor of its own (from -20 to 110 °C at tt,
1.22 for band 3 and 1.33 for band 0), so the slope ratio held only at the
calibration temperature. A continuous model of the update over the same
ramp, with the testbench's ring and the logic's constants, moved the
N = 24 entry 1178 fine steps where 1133 were needed, and ended bands 0 to
2 21 to 59 MHz off, which confirmed the cause.

The slope ratio is now scaled by exp((G_a - G_e) p). G is ln of a band's
slope at 110 °C over that at -20 °C, a design constant per process class
and band from the same fits (scripts/ring_tables.tcl prints the rows), and
p is the temperature progress since calibration, 0 there and 1 after a
full ramp up. p is kept in an eighth slot of the update engine, which
moves it by the active entry's relative frequency step over its own ln k,
with the active slope scaled alike, and calibration clears it. A first
version with the exponential taken as 1 + x and the quotient and share
truncated left the N = 24 entry 10.6 MHz off in the fast fit's ramp down.
The exponential is now taken to its square term, the gain gets back the
unit that its two truncations lose, and the share is rounded, which
brought that entry to 8.2 MHz. The correction costs 46 flops and about 2,000 generic cells
(27,985 cells and 1,791 flops before, 29,957 and 1,837 after, `make rtl`),
and the engine takes about 70 cycles a slot instead of 32.

Table 1 gives the largest residual of each band after a full ramp at
N = 12, before and after the correction. The rows from -20 °C at tt come
from the logic testbench (case relock_after_ramp), and the others from
one-off runs of that case with the fit and the ramp direction changed,
real-number model with the ring's block fits.

| Fit, ramp | Band 0 (MHz) | Band 1 (MHz) | Band 2 (MHz) | Band 3 (MHz) |
|---|---|---|---|---|
| tt, -20 to 110 °C, before | 54.3 | 46 | 20 | 0.5 |
| tt, -20 to 110 °C, after | 4.4 | 5.5 | 6.9 | 2.4 |
| ss, -20 to 110 °C, before | 47.8 | 39.3 | 14.9 | 0.2 |
| ss, -20 to 110 °C, after | 8.5 | 5.4 | 7.2 | 0.8 |
| ff, -20 to 110 °C, before | none | none | 23.3 | 3.1 |
| ff, -20 to 110 °C, after | none | none | 6.5 | 2.3 |
| tt, 110 to -20 °C, before | 58.2 | 44.5 | 23.0 | 2.8 |
| tt, 110 to -20 °C, after | 5.1 | 4.6 | 3.2 | 2.1 |
| ss, 110 to -20 °C, before | 54.0 | 34.8 | 18.5 | 0.3 |
| ss, 110 to -20 °C, after | 2.9 | 0.4 | 1.0 | 0.3 |
| ff, 110 to -20 °C, before | none | 47.4 | 25.4 | 2.8 |
| ff, 110 to -20 °C, after | none | 8.2 | 4.6 | 1.7 |

Every entry now stays within the 10 MHz table residual, and in the
testbench every ratio relocked after the ramp without the offset check, in
64 ns at most (the one-off runs stop after the table). With N = 24 active
instead (one-off runs, slow fit up and fast fit down) every entry stayed
within 4.2 MHz. The tightest entries are
N = 24 at about 8 MHz at the slow fit and in the fast fit's ramp down. Two
errors remain that the slope growth does not cover. The slope is taken as
the band's mean, while the step at an entry's own code differs from it by
up to a few percent, and ln f is not exactly proportional between codes
over the ramp. The continuous model puts these at up to about 8 MHz. The
testbench runs differ from that model by up to 5 MHz, and two runs of the
same ramp with a different history by up to 7 MHz (N = 18 at tt, -6.9 MHz
in the whole testbench and 0.5 MHz in a run of the case alone). Holding the
coarse equivalent at the model's 112 moved no residual of the slow ramp by
more than 2.2 MHz, and only 2 of 3,640 tracker steps fell outside the
update, so the cause of that spread is not found yet.

The slow and fast ramps are not cases of the testbench, because each would
add 60 to 90 CPU seconds (calibration and a 1 ms ramp, as the one-off runs
took) to its 330 to 350.

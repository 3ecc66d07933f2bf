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
3.5 MHz, against the 10 MHz table residual), and every ratio relocked
without the offset check (logic testbench, case relock_after_ramp,
real-number model). The ramp runs at the typical fit only, so the slow and
fast residuals are not measured yet.

# Capacitive range, bias bands and fine step

The start-up rule picks the band whose middle code (C = 23, F = 95) lies
nearest 3.8 GHz. With four bands a step r apart, a part whose corner falls
between two bands runs its chosen band up to sqrt(r) off 3.8 GHz, 7% to 11%
for the measured r of 1.15 to 1.23. The range of that band must then still
reach the budgets of 2.85 GHz and 6.3 GHz, which the bench reports as
fmin_edge_ghz and fmax_edge_ghz.

## 1 Requirement

Let s be the share of the capacitive range R = fmax/fmin that lies below
the middle code, so that f_mid/fmin = R^s. The edges need

    f_mid/fmin  >= 3.8 sqrt(r) / 2.85   (1.46 at r = 1.2)
    fmax/f_mid  >= 6.3 sqrt(r) / 3.8    (1.82 at r = 1.2)

With s near 0.37 the low side binds and R must be about 2.8 at r = 1.2 and
2.95 at r = 1.25. With the target moved to where both sides bind at once
(about 3.6 GHz) the need falls to R = (6.3 / 2.85) r, or 2.65 at r = 1.2.

## 2 Measured range

Table 1 gives the range at the chosen band (osc bench through signoff,
schematic, final design).

| Corner | Band | f_mid (GHz) | fmin (GHz) | fmax (GHz) | R | s | Fine step at 6.0 GHz (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 2 | 3.884 | 2.680 | 7.342 | 2.74 | 0.37 | 1.62 |
| ss_hot | 0 | 3.861 | 2.820 | 6.314 | 2.24 | 0.39 | 1.42 |
| ff_cold | 3 | 3.927 | 2.561 | 8.908 | 3.48 | 0.34 | 1.80 |

R moves from 2.24 at ss_hot to 3.48 at ff_cold because the 11 fF of fixed
capacitance per node is ideal and scales with cap_scale (1.10 against
0.90), while the varactors invert over less of the swing at the slow, hot
corner. The locked rows, the fmin and fmax budgets and the fine-step budget are
met at every corner. The edge figures are met at tt (2.84 and 6.50 GHz)
and ff_cold, and missed at ss_hot (2.98 and 5.78 GHz against 2.85 and
6.3 GHz).

## 3 Fine step

The step at 6.0 GHz has a floor of about 36 (R - 1) / (S f_top) MHz with
f_top in GHz. S is set by the code widths: 45 coarse units of about 0.62 of
the 189-code fine range give S near 5,300, and the port widths fix both.
Raising R at ss_hot to 2.8 by less fixed capacitance raises it at ff_cold
to about 4.5, where f_top near 10 GHz gives a floor of about 2.3 MHz, over
the 2.0 MHz budget. One fixed capacitance cannot serve both corners.

## 4 Ways out

- More bands. Three bias bits (eight bands, r near 1.08) cut the landing
  error to 4% and the needed R to about 2.4. This changes bias[1:0], the
  logic's table and the register map.
- A band target near 3.6 GHz instead of 3.8 GHz, which balances the two
  sides and needs R of 2.65 at the present bands. It gives back some
  margin on the fine step, because f_top falls.
- A fixed node capacitance that tracks the varactors over corners (a MOS
  capacitor instead of the ideal one), which narrows the spread of R.

None of these was built, and the edge figures at ss_hot stay open.

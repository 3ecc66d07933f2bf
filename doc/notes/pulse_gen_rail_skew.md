# Dummy drive led the switch drive

With the delay line's complement rail taken from an inverter on refclk and
the true rail from refclk itself, inj_n fell 2.0 ps before inj_p rose at tt
and 3.1 ps before it at ss_hot (scratch pulse generator deck), so the dummies
released their charge before the main switch took its own.

The true rail now passes through an always-on transmission gate that has
about the delay of the splitting inverter. The skew at both edges fell to
0.5 ps or less at tt, ss_hot and ff_cold.

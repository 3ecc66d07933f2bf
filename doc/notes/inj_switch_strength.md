# Injection switch too weak for the ring stage

The first switch, 12 fins of nmos_lvt with 6-fin dummies, corrected at most
+3.6 and -6.4 ps per pulse at 6.05 GHz, a two-sided lock range near 15 MHz
against the 40 MHz needed (scratch one-pulse phase response, tt, ring_osc at
coarse 5 of 15). The ring stages are 48 and 32 fins at twice the least
length, and the short could not hold stage 0 against them within the pulse.

The switch was rebuilt as 48 fins of nmos_slvt with 24-fin dummies, and the
pulse drivers were widened to 16 fins. The correction then spans +17.8 to
-21.9 ps at 5.97 GHz (about 59 MHz two-sided at N = 24), and at 3.07 GHz the
ring holds stable locks at +22 and -35.7 ps per pulse (at least 44 MHz at
N = 12), both from scratch runs at tt. The heavier gate load widened the
pulse to 28 ps at tt.

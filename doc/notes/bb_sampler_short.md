# Sampler on the shorted stage reads the wrong null

While the pulse shorts stage 0, the sign of p0 - n0 follows the state of the
stage's input, which switched about one stage delay before the output would
have crossed. A sampler clocked at the pulse centre therefore reports the
ring as fast at zero frequency offset. In closed-loop scratch runs at tt,
N = 24, with the ring as it was then, the ring locked at zero correction with the free crossing 4.3 ps
before the pulse centre, and bb_early XOR bb_pol read fast there at both
lock points. At the lock point with bb_pol = 1 it still read fast with the
reference 14 ps per cycle slow, close to the edge of the lock range.

No change to the sampler removes this, because the stage is held by the
switch at the sampling instant. The tracker (rtl/bb_track.sv) now holds
inj_en low for exactly one reference edge in every 16 and takes its
decision only from the sampler result of that edge, three edges later
through the synchroniser. inj_en is launched on the falling refclk edge,
so a pulse is never cut, and it stays high while tracking is off or reset
is asserted. Four equal decisions move the fine code one step, which keeps
the loop's slew and its bandwidth (about 0.8 MHz) at the values of the
earlier tracker that decided on every edge. The bb_pol decision of the
same edge is used, since stage 2 is not yet disturbed at the sampler clock.

On a dropped edge the sampler reads the undisturbed ring, and its null
must then sit on the ring phase of zero correction. Measured in scratch
runs of the real ring, pulse generator, switch and sampler at 6 GHz, that
phase lies about 10 ps after the pulse centre, while the sampler decides
about 3 ps after its clock. With bb_clk at the pulse centre the null was
therefore about 11 ps early. The measured figures and the fix in the
pulse generator are given in bb_clk_null.md.

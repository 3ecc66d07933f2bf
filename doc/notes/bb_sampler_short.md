# Sampler on the shorted stage reads the wrong null

While the pulse shorts stage 0, the sign of p0 - n0 follows the state of the
stage's input, which switched about one stage delay before the output would
have crossed. A sampler clocked at the pulse centre therefore reports the
ring as fast at zero frequency offset. In closed-loop scratch runs at tt,
N = 24, the ring locked at zero correction with the free crossing 4.3 ps
before the pulse centre, and bb_early XOR bb_pol read fast there at both
lock points. At the lock point with bb_pol = 1 it still read fast with the
reference 14 ps per cycle slow, close to the edge of the lock range.

No change to the sampler removes this, because the stage is held by the
switch at the sampling instant. On a reference cycle with inj_en low, the
same sampler reads the undisturbed ring at the replica of the pulse centre.
In a run that dropped one pulse from lock, that decision nulled within
about 3 ps of the zero-correction phase, with the residue set by the bb_clk
timing. Only decisions taken on cycles without a pulse are valid for
tracking. The bb_pol decision is valid on every cycle, because stage 2 is
not yet disturbed at the pulse centre.

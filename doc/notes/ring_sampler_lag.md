# Close reference edges moved the sampler clock

The ring bench fits many pulses and dropped edges into one transient by
placing reference edges two or three ring cycles apart, 333 to 1000 ps
instead of the 4 ns of the reference. The pulse centre is read from inj_p
for every pulse, but a dropped edge has no pulse, so its centre was first
taken as its bb_clk edge less the mean lag of bb_clk behind the pulse
centre in the same run. That lag depends on the edges before it. In the
lock-point run at 6.0 GHz (tt) the pulses' centres came 91.3 ps after their
source edges, while bb_clk of a dropped edge two cycles after another came
3.1 ps earlier against its source edge than the pulses' bb_clk, and 1.5 ps
earlier when it followed a pulse. The sampler null then read about 3.8 ps
before the lock point, with part of that from the bench.

The decision runs place a pulse, a second pulse one reference cycle later
and a dropped edge a reference cycle after that, with inj_en low for the
last 1 ns, as the tracker drops an edge. There bb_clk of the dropped edge
lags the second pulse's centre by 5.33 ps at 3.0 GHz and 5.95 ps at
6.0 GHz, against 7.46 and 7.34 ps between bb_clk and the pulse centre of
the close pulses (tt, schematic). The bench now takes the centre of every
dropped edge of the lock-point runs as its bb_clk edge less the lag at the
reference rate. The sampler still decides on its own bb_clk edge, so only
the phase assigned to the decision moves, and the null is read against the
lock point as the tracker sees it. A seeded run keeps the nominal
difference between the two lags and its own close-pulse lag.

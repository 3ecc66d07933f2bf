# Loop start phase taken from a false sampler edge

The first transistor loop started at -10 degrees of phase error instead of +120. With uic every node starts at 0 V, and bb_clk rises once within the first 10 ps as the pulse generator's replica gate comes up. The bench took that rise as the first pulse, both when placing the reference from the run before the first pulse and when it listed the injection instants. Sampler clock edges are now kept only after the reference source's first edge.

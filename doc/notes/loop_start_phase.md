# Initial error read across the first pulse

The closed loop at tt placed the first pulse 127 degrees after a rising p0 - n0 crossing, but the edge-list measurement reported 140 degrees. It interpolates the ring phase between the ring edges on either side of the reference edge, and the pulse itself shortens that ring cycle from 166 ps to 151 ps. The bench now reports the initial error against the free-running period of the run before the first pulse, from the last ring edge ahead of it.

The 7 degrees between the aimed 120 and the 127 placed come from the pulse generator. In the run before the first pulse its enable is low, and with the enable high the sampler clock leaves about 3 ps later, which the run before the pulse cannot see.

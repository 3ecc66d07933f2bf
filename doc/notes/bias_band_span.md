# Bias band too narrow for the corner spread

A bias band of about ±15% of ring current was planned to take out the
process and supply spread. At a fixed header the ring's middle-code
frequency was found to differ by about 1.9 times between ss_hot and ff_cold
(schematic, scratch runs of the ring with its banks at the three corners),
so no band could bring both corners near 3.8 GHz.

The header was rebuilt as three parallel PMOS segments of 28, 28 and 144
fins at twice the least length. Band 3 leaves only the first segment on,
band 2 adds the second, and bands 1 and 0 add the large one. The middle
code then lands at 2.72, 3.83, 5.29 and 5.42 GHz in bands 3 to 0 at tt
(osc bench, tt). The cost is heavier starving than planned at the typical
and fast corners: vring sits near 0.5 V at tt, so blocks that take the
ring nodes as inputs must switch near the middle of that swing.

# Bias band too narrow for the corner spread

A bias band of about ±15% of ring current was planned to take out the
process and supply spread. At a fixed header the middle-code frequency
differs by about 1.6 times between ss_hot and ff_cold, and the header stops
limiting the ring at the slow corner, so the width needed there is over
four times the width at ff_cold (header swept as one device, ring with its
loads, middle code, scratch runs, schematic).

A binary pair of segments cannot place four bands on a curve that flattens
like this, because band 0 is then fixed at the sum of bands 1 and 2 less
band 3. The header has a main segment of 37 fins, segments of 20 and 51
fins on bias0 and bias1, and a fourth of 50 fins gated by the OR of both
bits, so band 0 is free. Table 1 gives the middle-code frequency of every
band (signoff sim osc, schematic), with the chosen band in bold.

| Band | Header (fins) | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) |
|---|---|---|---|---|
| 0 | 158 | 5.241 | **3.861** | 6.436 |
| 1 | 88 | 4.547 | 3.338 | 5.618 |
| 2 | 57 | **3.884** | 2.868 | 4.811 |
| 3 | 37 | 3.180 | 2.378 | **3.927** |

Bands step by 1.15 to 1.23 in frequency, and every corner has a band
within 3.4% of 3.8 GHz. The ring is starved harder than planned at the
slower bands, so blocks that take the ring nodes as inputs must switch near
the middle of the vring swing.

# Band overlap passed a wrong carry

The osc bench took the overlap of coarse band C as the part of it below
the top of band C + 1, which assumes that band C + 1 is the slower one.
With the coarse bank's bit 3 switching four units instead of eight (the
coarse_msb_weight fault), a 7 to 8 step removes three units, band C + 1
lands wholly above band C, and that formula gives a share above 1, so the
row passed.

The overlap is now the part of band C that band C + 1 also covers,
min(top) less max(bottom) over the width of band C, which is the same
number for bands in the right order. With the fault the least overlap
reads -0.852 at tt and the row fails (signoff sim osc on a patched copy,
schematic).

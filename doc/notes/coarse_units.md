# Coarse bank built from identical units

Every coarse step must add the same capacitance, because one learned
fine-step equivalent is used at each rollover. The coarse bank therefore
holds fifteen identical varactor units, with bit k switching 2^k of them
through one device line of multiplicity 2^k. A step such as 7 to 8 removes
seven units and adds eight, so the net change is exactly one unit in the
schematic. A full binary-to-thermometer decoder would give the same steps
but adds tens of transistors per bank to every simulation step of every
bench, so it was not built. Mismatch between the groups is not covered by
this argument and is left to the mismatch runs.

The drivers of the four lines switch at slightly different times, and a
line that settles slower than the others would let a carry such as 7 to 8
dip by up to seven units on its way. Each line is driven by a kit INVx2
with no decoupling, so every line settles within a fraction of a nanosecond
and a dip lasts well under one ring cycle. The settling of a whole ratio
change, and the single fine steps through a 31 to 32 carry of every fine
line, are given in the code drive note.

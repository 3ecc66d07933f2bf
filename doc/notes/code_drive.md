# Code lines driven through a kit buffer move the ring

With every code line driven from HB1xp67_ASAP7_75t_R instead of a rail,
the ring at the middle code ran at 4.18 GHz against 3.78 GHz (osc bench
drive check, tt, schematic). The varactor channel charge flows through the
code line, and the weak buffer lets the line follow the ring node, so the
banks look smaller than with a stiff line. The shift is about 10% and is
not negligible.

This is open. The code lines need a low impedance at the ring frequency at
the banks, either a local decoupling capacitor on each line or a stronger
buffer placed at the bank, and the closed-loop bench must drive the codes
the same way.

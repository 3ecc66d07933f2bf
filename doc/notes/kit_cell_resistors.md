# Kit cells slowed every deck

The extracted ASAP7 cell netlists hold wire resistors down to 1e-5 ohm (141 of 750 resistors in the six cells used here are under 1 ohm). They made the matrix stiff, and a deck with one BUFx4_ASAP7_75t_R into 5 fF took 10.0 s for 8 ns, at a step held near the 1 ps limit. scripts/kitcells.tcl now raises every resistor under 1 ohm to 1 ohm in the build copy. The same deck then took 2.3 s, and the buffer's delay moved from 32.310 ps to 32.314 ps (schematic of the bench, kit cell extracted, tt).

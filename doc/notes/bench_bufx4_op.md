# Operating point with BUFx4 alone

A deck whose only kit cell was the reference buffer BUFx4_ASAP7_75t_R failed its operating point at tt (gmin stepping and source stepping both failed, with every internal node of the cell at NaN), with and without gmin=1e-15. The same deck converged once any second kit cell or a plain inverter pair was added. The cause was not found. The tracking demonstration decks carry one spare HB1xp67_ASAP7_75t_R with its input tied to vss, and a bench that meets the failure can do the same.

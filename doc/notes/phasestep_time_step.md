# Phase step misread at the loop bench's time step

The phase step bench first ran at 35 time points per ring cycle to save CPU time. The second typical run collapsed its step at that density, and the loop bench's retry ran it again at 70 while its run before the first pulse had been at 35. The first pulse then landed 0.040 ring cycle from the lock point instead of within 0.001 of it, a difference of about 0.3% in ring frequency over the 12 ring cycles before the pulse. The bench then ran at 50 points, as the loop and oscillator benches do.

At 50 points the settling read 3.45 ns at tt against 4.01 ns at 100, 14% short, which is most of the 20% that the model is allowed. The pulse takes out over 90% of a step of 0.125 ring cycle, so the band is entered within the first reference cycle after the step, and where it is entered rests on the small error left after that pulse. Table 1 lists the typical runs with four pulses before the step (signoff sim phasestep, tt, band 2, C 5, F 118, N = 24, schematic).

| Time points per ring cycle | Error at the step | Error one pulse later | settle_ns | CPU s of the step |
|---|---|---|---|---|
| 50 | 0.1271 | 0.00665 | 3.45 | 348 |
| 70 | 0.1249 | 0.00989 | 3.98 | 444 |
| 100 | 0.1251 | 0.01004 | 4.01 | 564 |

The bench now runs at 70 points, where the figure lies within 1% of the run at 100. A run that collapses at 70 is run again at 140 by the loop bench's retry, at twice the cost.

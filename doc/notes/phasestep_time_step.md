# Phase step misread at the loop bench's time step

The phase step bench first ran at 35 time points per ring cycle to save CPU time. The second typical run collapsed its step at that density, and the loop bench's retry ran it again at 70 while its run before the first pulse had been at 35. The first pulse then landed 0.040 ring cycle from the lock point instead of within 0.001 of it, a difference of about 0.3% in ring frequency over the 12 ring cycles before the pulse. The bench then ran at 50 points, as the loop and oscillator benches do.

At 50 points the settling read 3.45 ns at tt against 4.01 ns at 100, 14% short, which is most of the 20% that the model is allowed. The pulse takes out over 90% of a step of 0.125 ring cycle, so the band is entered within the first reference cycle after the step, and where it is entered rests on the small error left after that pulse. Table 1 lists the typical runs with four pulses before the step (signoff sim phasestep, tt, band 2, C 5, F 118, N = 24, schematic).

| Time points per ring cycle | Error at the step | Error one pulse later | settle_ns | CPU s of the step |
|---|---|---|---|---|
| 50 | 0.1271 | 0.00665 | 3.45 | 348 |
| 70 | 0.1249 | 0.00989 | 3.98 | 444 |
| 100 | 0.1251 | 0.01004 | 4.01 | 564 |

The bench now runs at 70 points, where the figure lies within 1% of the run at 100. A run that collapses at 70 is run again at 140 by the loop bench's retry, at twice the cost.

Table 2 lists the runs at 70 points at every corner (signoff sim phasestep, N = 24, step of 0.125 ring cycle, schematic). Codes come from the loop bench's code search at each corner, and the CPU time is that of the run before the first pulse and the closed loop, without the search.

| Corner | Band, C, F | Error at the step | Error one pulse later | Two pulses later | settle_ns | CPU s of the step |
|---|---|---|---|---|---|---|
| tt | 2, 5, 118 | 0.1249 | 0.00989 | 0.00099 | 3.98 | 444 |
| ss_hot | 0, 1, 104 | 0.1250 | 0.01212 | 0.00120 | 4.33 | 434 |
| ff_cold | 3, 8, 141 | 0.1245 | 0.00989 | 0.00134 | 3.98 | 492 |

At ff_cold a run at 100 points read 4.22 ns (0.01170 one pulse after the step, 570 CPU s), 6% above the run at 70, and an earlier run whose closed loop went to 100 points after its step collapsed at 50 read the same. The time step therefore still moves the figure by about 6% at ff_cold, against under 1% at tt.

The step costs 7.2 to 8.2 CPU minutes a corner, over the 4 minutes aimed at and over the agree bench's 6 minutes on its own. The code search of the loop bench adds 1.3 to 2.3 CPU minutes when the codes are not given.

# Table residual after a full ramp

The code table keeps every stored entry on its target while the active
entry tracks temperature, and architecture Table 1 allows 10 MHz at 6.0 GHz
after a full ramp in either direction. The model bench measures it as the
distance of the N = 24 entry from 6.0 GHz at the end of the 1 ms ramp at
N = 12, the active entry in band 3 and the N = 24 entry in band 0.

Table 1 lists the attempts so far.

| Attempt | Change | Residual |
|---------|--------|----------|
| 1 | temperature factors per process class and band instead of one per code position (doc/notes/logic_shadow_factors.md) | 3.6 MHz in the logic testbench on typed figures; 14.2 MHz in the model bench on the typed figures, whose fit differed from the factors' |
| 2 | factors and the real-number model's tables printed from the same block fits (scripts/ring_tables.tcl), and the slope ratio corrected for each band's slope growth over the temperature progress since calibration | 2.4 to 8.5 MHz in the logic testbench at the three fits, both directions (one-off runs); 13.5 MHz in the model bench at tt with its own fits (signoff sim model, tt, 2026-12-20) |

The two benches still disagree after the second attempt because their rings
interpolate the same five codes a band differently. The logic testbench's
real-number model takes 1/f linear in x = 112 C + F through three codes, as
the logic's factors assume, while the Verilog-A ring takes 1/f bilinear in
C and F with a bow along C, so the fine step at a given code, and with it
the number of steps that a temperature change needs, differs by a few
percent between them. The logic also scales every entry by its band's mean
slope rather than the slope at its own code. The third attempt should carry
the slope at the entry's own code (the factor rows already hold ln k at six
points of x, and the same fits give the slope there) and be judged on the
model bench at every corner. The row stays open with the model's figure.

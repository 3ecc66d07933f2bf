* ------------------------------------------------------------------------------
* cap_coarse.sp    coarse bank of fifteen identical varactor units
* ------------------------------------------------------------------------------
* A unit is a PMOS varactor with its gate on the ring node and its source and
* drain on the code line. A code line at vdd inverts the channel over most of
* the ring swing, so a 1 adds capacitance with no inverter. Bit k switches 2^k
* identical units (m), so every code step adds or removes exactly one unit.
* Each code line comes straight from a kit INVx2 with no decoupling, so a
* code change settles within a ring cycle or two.

.subckt cap_coarse node c3 c2 c1 c0 vdd vss

Nu3  c3 node c3 vdd pmos_lvt l=80n nfin=29 m=8  $ eight units
Nu2  c2 node c2 vdd pmos_lvt l=80n nfin=29 m=4  $ four units
Nu1  c1 node c1 vdd pmos_lvt l=80n nfin=29 m=2  $ two units
Nu0  c0 node c0 vdd pmos_lvt l=80n nfin=29 m=1  $ unit: 4x length for on/off near 8, 29 fins for overlap 0.35 at ff_cold

.ends cap_coarse

* ------------------------------------------------------------------------------
* cap_fine.sp    binary fine bank of single-fin varactor units
* ------------------------------------------------------------------------------
* Same varactor as the coarse bank at the least length. Bit k holds 2^k fins
* of one device, so the code is monotonic.

.subckt cap_fine node f5 f4 f3 f2 f1 f0 vdd vss

Nf5  f5 node f5 vdd pmos_lvt l=20n nfin=32  $ 32 units
Nf4  f4 node f4 vdd pmos_lvt l=20n nfin=16  $ 16 units
Nf3  f3 node f3 vdd pmos_lvt l=20n nfin=8   $ 8 units
Nf2  f2 node f2 vdd pmos_lvt l=20n nfin=4   $ 4 units
Nf1  f1 node f1 vdd pmos_lvt l=20n nfin=2   $ 2 units
Nf0  f0 node f0 vdd pmos_lvt l=20n nfin=1   $ unit: one fin at least length, about 25 aF in the ring

.ends cap_fine

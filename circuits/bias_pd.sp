* ------------------------------------------------------------------------------
* bias_pd.sp    starving header with bias band and power-down
* ------------------------------------------------------------------------------
* A bias bit at 1 turns its segment off, so a higher band is a slower ring,
* as with the bank codes. In power-down every segment gate is pulled to vdd
* and vring is clamped low.

.subckt bias_pd pd bias1 bias0 vring vdd vss

* power-down inverse
Npdbp  pd_b  pd    vdd   vdd pmos_lvt l=20n nfin=2    $ static control, drives four gates
Npdbn  pd_b  pd    vss   vss nmos_lvt l=20n nfin=2

* segment gates, the bias bit or vdd in power-down
Ng0n   gate0 pd_b  bias0 vss nmos_lvt l=20n nfin=1    $ transmission gate, static
Ng0p   gate0 pd    bias0 vdd pmos_lvt l=20n nfin=1
Ng0u   gate0 pd_b  vdd   vdd pmos_lvt l=20n nfin=1    $ holds the segment off in power-down
Ng1n   gate1 pd_b  bias1 vss nmos_lvt l=20n nfin=1
Ng1p   gate1 pd    bias1 vdd pmos_lvt l=20n nfin=1
Ng1u   gate1 pd_b  vdd   vdd pmos_lvt l=20n nfin=1

* band 0 gate, gate0 or gate1
Nor1p  or_mid gate1 vdd    vdd pmos_lvt l=20n nfin=1  $ static, one gate load
Nor0p  or_b   gate0 or_mid vdd pmos_lvt l=20n nfin=1
Nor0n  or_b   gate0 vss    vss nmos_lvt l=20n nfin=1
Nor1n  or_b   gate1 vss    vss nmos_lvt l=20n nfin=1
Norp   gate2  or_b  vdd    vdd pmos_lvt l=20n nfin=1
Norn   gate2  or_b  vss    vss nmos_lvt l=20n nfin=1

* header segments
* The four bands step by about 1.2 in frequency, and band 0 needs far more
* width than the others because the header stops limiting the ring there.
Nmain  vring pd    vdd   vdd pmos_lvt l=40n nfin=37   $ band 3 alone, middle code near 3.8 GHz at ff_cold
Nseg0  vring gate0 vdd   vdd pmos_lvt l=40n nfin=20   $ band 2 with Nmain, typical corner
Nseg1  vring gate1 vdd   vdd pmos_lvt l=40n nfin=51   $ band 1 with Nmain, geometric between bands 2 and 0
Nseg2  vring gate2 vdd   vdd pmos_lvt l=40n nfin=50   $ band 0 with all others, ss_hot
Nclamp vring pd    vss   vss nmos_lvt l=20n nfin=2    $ stops the ring low in power-down

* supply decoupling
Cdec   vring vss {200f*cap_scale}

* wire load
Cpd_b   pd_b   vss {cwire}
Cgate0  gate0  vss {cwire}
Cgate1  gate1  vss {cwire}
Cor_mid or_mid vss {cwire}
Cor_b   or_b   vss {cwire}
Cgate2  gate2  vss {cwire}
Cvring  vring  vss {cwire}

.ends bias_pd

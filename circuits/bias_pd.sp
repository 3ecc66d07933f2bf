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

* header segments
Nmain  vring pd    vdd   vdd pmos_lvt l=40n nfin=28   $ slowest band alone, fast cold corner
Nseg0  vring gate0 vdd   vdd pmos_lvt l=40n nfin=28   $ doubles the header, typical corner
Nseg1  vring gate1 vdd   vdd pmos_lvt l=40n nfin=144  $ slow hot corner, middle code near 3.8 GHz
Nclamp vring pd    vss   vss nmos_lvt l=20n nfin=2    $ stops the ring low in power-down

* supply decoupling
Cdec   vring vss {200f*cap_scale}

* wire load
Cpd_b  pd_b  vss {cwire}
Cgate0 gate0 vss {cwire}
Cgate1 gate1 vss {cwire}
Cvring vring vss {cwire}

.ends bias_pd

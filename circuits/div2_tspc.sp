* ------------------------------------------------------------------------------
* div2_tspc.sp    TSPC divide-by-two on one ring node
* ------------------------------------------------------------------------------

.subckt div2_tspc in out vdd vss

* input latch, transparent while in is low
Nmp1  st1   qb   vdd  vdd  pmos_lvt  l=20n nfin=2   $ series pair pulls x up inside half a ring cycle
Nmp2  x     in   st1  vdd  pmos_rvt  l=20n nfin=2   $ rvt: gate only reaches vring, so leakage stays low with in high
Nmn1  x     qb   vss  vss  nmos_lvt  l=20n nfin=1   $ pulls x low once per cycle, 1 fin is enough

* precharge stage
Nmp3  y     in   vdd  vdd  pmos_rvt  l=20n nfin=1   $ rvt: fights the pull-down while in sits at vring
Nmn2  y     x    st2  vss  nmos_lvt  l=20n nfin=2   $ series pair with Nmn3
Nmn3  st2   in   vss  vss  nmos_lvt  l=20n nfin=2   $ gate sees only vring, so lvt

* output latch
Nmp4  qb    y    vdd  vdd  pmos_lvt  l=20n nfin=2   $ sets the qb edge at 8 GHz
Nmn4  qb    in   st3  vss  nmos_lvt  l=20n nfin=2   $ gate sees only vring, so lvt
Nmn5  st3   y    vss  vss  nmos_lvt  l=20n nfin=2   $ series pair with Nmn4

* output driver for the counter clock
Nmp5  out   qb   vdd  vdd  pmos_lvt  l=20n nfin=3   $ counter clock tree, about 4 fF
Nmn6  out   qb   vss  vss  nmos_lvt  l=20n nfin=2   $ with Nmp5 gives equal edges, both are used

* wire load
Cst1  st1   vss  {cwire}
Cx    x     vss  {cwire}
Cy    y     vss  {cwire}
Cst2  st2   vss  {cwire}
Cst3  st3   vss  {cwire}
Cqb   qb    vss  {cwire}
Cout  out   vss  {cwire}

.ends div2_tspc

* ------------------------------------------------------------------------------
* fd_rot.sp    rotational frequency detector, quadrature sampled
* ------------------------------------------------------------------------------
* refclk samples div_i and div_q into a quadrant (I, Q), and a second rank
* holds the quadrant of the previous reference cycle. A step counts only when
* Q changes while I holds, which are the crossings at 90 and 270 degrees.
* fd_beat takes the value of I at each such step, so it changes once per half
* rotation, and dithering about one crossing or a skipped quadrant leaves it
* alone. fd_up takes (Q xnor I) at the same step: 1 when the divided clock runs
* faster than the reference. The sign is true only for a divided frequency
* between 0.5 and 1.5 times the reference. Every flip-flop is clocked by
* refclk and none has a reset, so there is no reset path to race.

.subckt fd_rot refclk div_i div_q fd_up fd_beat vdd vss

* ==============================================================================
* Static flip-flop
* ==============================================================================
* Rising edge, q = d, qb = not d. Master and slave hold through clocked
* inverters, so every node is driven at 250 MHz and at standstill.
.subckt fd_rot_dff d q qb ck ckb vdd vss
Nmtp  m     ck    d     vdd  pmos_lvt  l=20n nfin=1   $ transmission gate at 250 MHz, minimum
Nmtn  m     ckb   d     vss  nmos_lvt  l=20n nfin=1   $ transmission gate at 250 MHz, minimum
Nmip  mb    m     vdd   vdd  pmos_lvt  l=20n nfin=1   $ latch inverter, minimum
Nmin  mb    m     vss   vss  nmos_lvt  l=20n nfin=1   $ latch inverter, minimum
Nmfp1 mf1   mb    vdd   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfp2 m     ckb   mf1   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfn2 m     ck    mf2   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfn1 mf2   mb    vss   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nstp  qb    ckb   mb    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate at 250 MHz, minimum
Nstn  qb    ck    mb    vss  nmos_lvt  l=20n nfin=1   $ transmission gate at 250 MHz, minimum
Nsip  q     qb    vdd   vdd  pmos_lvt  l=20n nfin=1   $ latch inverter, minimum
Nsin  q     qb    vss   vss  nmos_lvt  l=20n nfin=1   $ latch inverter, minimum
Nsfp1 sf1   q     vdd   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nsfp2 qb    ck    sf1   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nsfn2 qb    ckb   sf2   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nsfn1 sf2   q     vss   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Cm    m     vss   {cwire}
Cmb   mb    vss   {cwire}
Cmf1  mf1   vss   {cwire}
Cmf2  mf2   vss   {cwire}
Csf1  sf1   vss   {cwire}
Csf2  sf2   vss   {cwire}
.ends fd_rot_dff

* ==============================================================================
* Clock
* ==============================================================================
Nckbp ckb   refclk vdd  vdd  pmos_lvt  l=20n nfin=2   $ twelve transmission gates and six clocked inverters
Nckbn ckb   refclk vss  vss  nmos_lvt  l=20n nfin=2   $ twelve transmission gates and six keepers
Nckp  ck    ckb   vdd   vdd  pmos_lvt  l=20n nfin=2   $ twelve transmission gates and six keepers
Nckn  ck    ckb   vss   vss  nmos_lvt  l=20n nfin=2   $ twelve transmission gates and six keepers

* ==============================================================================
* Quadrant, this cycle and the last
* ==============================================================================
Xsi   div_i i     ib    ck ckb vdd vss  fd_rot_dff
Xsq   div_q q     qb    ck ckb vdd vss  fd_rot_dff
Xpi   i     pi    pib   ck ckb vdd vss  fd_rot_dff
Xpq   q     pq    pqb   ck ckb vdd vss  fd_rot_dff

* ==============================================================================
* Ordered step
* ==============================================================================
* q xor pq
Nxq1p xq    qb    pqb   vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxq1n xq    q     pqb   vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxq2p xq    q     pq    vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxq2n xq    qb    pq    vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum

* i xnor pi
Nxi1p xi    ib    pi    vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxi1n xi    i     pi    vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxi2p xi    i     pib   vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nxi2n xi    ib    pib   vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum

* step enable
Nenp1 enb   xq    vdd   vdd  pmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum
Nenp2 enb   xi    vdd   vdd  pmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum
Nenn1 enb   xq    ens   vss  nmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum
Nenn2 ens   xi    vss   vss  nmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum
Nebp  en    enb   vdd   vdd  pmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum
Nebn  en    enb   vss   vss  nmos_lvt  l=20n nfin=1   $ drives four pass gates at 250 MHz, minimum

* ==============================================================================
* Beat and sign
* ==============================================================================
* beat takes i (equal to pi on a step)
Nbt1p bd    enb   pi    vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nbt1n bd    en    pi    vss  nmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nbt2p bd    en    fd_beat vdd pmos_lvt l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nbt2n bd    enb   fd_beat vss nmos_lvt l=20n nfin=1   $ pass gate into one flip-flop, minimum
Xbeat bd    fd_beat beatb ck ckb vdd vss  fd_rot_dff

* q xnor i
Nup1p ud    qb    i     vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nup1n ud    q     i     vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nup2p ud    q     ib    vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum
Nup2n ud    qb    ib    vss  nmos_lvt  l=20n nfin=1   $ pass gate into one gate input, minimum

Nus1p upd   enb   ud    vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nus1n upd   en    ud    vss  nmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nus2p upd   en    fd_up vdd  pmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Nus2n upd   enb   fd_up vss  nmos_lvt  l=20n nfin=1   $ pass gate into one flip-flop, minimum
Xup   upd   fd_up upb   ck ckb vdd vss  fd_rot_dff

* ==============================================================================
* Wire load
* ==============================================================================
Cckb  ckb   vss   {cwire}
Cck   ck    vss   {cwire}
Ci    i     vss   {cwire}
Cib   ib    vss   {cwire}
Cq    q     vss   {cwire}
Cqb   qb    vss   {cwire}
Cpi   pi    vss   {cwire}
Cpib  pib   vss   {cwire}
Cpq   pq    vss   {cwire}
Cpqb  pqb   vss   {cwire}
Cxq   xq    vss   {cwire}
Cxi   xi    vss   {cwire}
Cenb  enb   vss   {cwire}
Cens  ens   vss   {cwire}
Cen   en    vss   {cwire}
Cbd   bd    vss   {cwire}
Cbeat fd_beat vss {cwire}
Cbtb  beatb vss   {cwire}
Cud   ud    vss   {cwire}
Cupd  upd   vss   {cwire}
Cup   fd_up vss   {cwire}
Cupb  upb   vss   {cwire}
.ends fd_rot

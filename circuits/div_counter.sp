* ------------------------------------------------------------------------------
* div_counter.sp    TSPC divide-by-6-to-12 Johnson counter, two phases
* ------------------------------------------------------------------------------
* Six inverting TSPC stages form a Johnson ring. A short modulus moves the
* entry point forward: a bypassed stage takes the same data as the stage
* before it, so it holds a copy and the ring state keeps a single transition
* whatever the selects are and whenever they change. Odd moduli skip the
* all-ones state through the feedback gate.
*
* The modulus is decoded from m and retimed by static flip-flops on the rising
* edge of div_i, where stages 4 and 5 are both low, so an odd change cannot
* meet the all-ones state.
*
* div_q is taken half a clock cycle after stage 4 (M up to 8) or stage 5 (M
* from 9), which keeps it 68 to 101 degrees behind div_i for M = 6 to 12.

.subckt div_counter clk m3 m2 m1 m0 rst_n div_i div_q vdd vss

* ==============================================================================
* Flip-flops
* ==============================================================================
* Rising edge, q = not d
.subckt div_counter_tspc d q clk vdd vss
Nmp1  s1    d     vdd   vdd  pmos_lvt  l=20n nfin=2   $ series pair charges x within a clock half
Nmp2  x     clk   s1    vdd  pmos_lvt  l=20n nfin=2   $ series pair with Nmp1
Nmn1  x     d     vss   vss  nmos_lvt  l=20n nfin=1   $ one fin discharges x alone
Nmp3  y     clk   vdd   vdd  pmos_lvt  l=20n nfin=1   $ precharge only
Nmn2  y     x     s2    vss  nmos_lvt  l=20n nfin=2   $ series pair discharges y within a clock half
Nmn3  s2    clk   vss   vss  nmos_lvt  l=20n nfin=2   $ series pair with Nmn2
Nmp4  q     y     vdd   vdd  pmos_lvt  l=20n nfin=2   $ drives the next stage, a mux and a tap
Nmn4  q     clk   s3    vss  nmos_lvt  l=20n nfin=2   $ series pair sized with Nmn5
Nmn5  s3    y     vss   vss  nmos_lvt  l=20n nfin=2   $ series pair sized with Nmn4
Cs1   s1    vss   {cwire}
Cx    x     vss   {cwire}
Cy    y     vss   {cwire}
Cs2   s2    vss   {cwire}
Cs3   s3    vss   {cwire}
.ends div_counter_tspc

* Falling edge, q = not d
.subckt div_counter_tspcn d q clk vdd vss
Nmp1  x     d     vdd   vdd  pmos_lvt  l=20n nfin=1   $ one fin, single load on x
Nmn1  x     clk   s1    vss  nmos_lvt  l=20n nfin=1   $ series pair with Nmn2
Nmn2  s1    d     vss   vss  nmos_lvt  l=20n nfin=1   $ series pair with Nmn1
Nmn3  y     clk   vss   vss  nmos_lvt  l=20n nfin=1   $ predischarge only
Nmp2  s2    x     vdd   vdd  pmos_lvt  l=20n nfin=2   $ series pair charges y within a clock half
Nmp3  y     clk   s2    vdd  pmos_lvt  l=20n nfin=2   $ series pair with Nmp2
Nmp4  s3    clk   vdd   vdd  pmos_lvt  l=20n nfin=2   $ series pair drives qh
Nmp5  q     y     s3    vdd  pmos_lvt  l=20n nfin=2   $ series pair with Nmp4
Nmn4  q     y     vss   vss  nmos_lvt  l=20n nfin=1   $ one fin, qh drives one inverter
Cx    x     vss   {cwire}
Cs1   s1    vss   {cwire}
Cy    y     vss   {cwire}
Cs2   s2    vss   {cwire}
Cs3   s3    vss   {cwire}
.ends div_counter_tspcn

* Rising edge, q = d, qb = not d, static. div_i can idle low for 4 ns, too
* long for a TSPC output at 110 C, so the modulus stages hold through clocked
* inverters.
.subckt div_counter_dff d q qb ck ckb vdd vss
Nmtp  m     ck    d     vdd  pmos_lvt  l=20n nfin=1   $ minimum, clocked at 125 to 625 MHz
Nmtn  m     ckb   d     vss  nmos_lvt  l=20n nfin=1   $ minimum
Nmip  mb    m     vdd   vdd  pmos_lvt  l=20n nfin=1   $ minimum
Nmin  mb    m     vss   vss  nmos_lvt  l=20n nfin=1   $ minimum
Nmfp1 mf1   mb    vdd   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfp2 m     ckb   mf1   vdd  pmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfn2 m     ck    mf2   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nmfn1 mf2   mb    vss   vss  nmos_lvt  l=20n nfin=1   $ clocked keeper, minimum
Nstp  qb    ckb   mb    vdd  pmos_lvt  l=20n nfin=1   $ minimum
Nstn  qb    ck    mb    vss  nmos_lvt  l=20n nfin=1   $ minimum
Nsip  q     qb    vdd   vdd  pmos_lvt  l=20n nfin=1   $ drives two or three mux gates
Nsin  q     qb    vss   vss  nmos_lvt  l=20n nfin=1   $ drives two or three mux gates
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
.ends div_counter_dff

* ==============================================================================
* Modulus decode and retiming
* ==============================================================================
* t3 = (M = 6)
Nd3p1 d3s   m3    vdd   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd3p2 t3d   m0    d3s   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd3n1 t3d   m3    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd3n2 t3d   m0    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum

* t2 = (M <= 8) = not(m3 and (m2 or m1 or m0))
Nd2p1 t2d   m3    vdd   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2p2 d2s1  m2    vdd   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2p3 d2s2  m1    d2s1  vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2p4 t2d   m0    d2s2  vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2n1 t2d   m3    d2s3  vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2n2 d2s3  m2    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2n3 d2s3  m1    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd2n4 d2s3  m0    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum

* t1 = (M <= 10) = not(m3 and (m2 or (m1 and m0)))
Nd1p1 t1d   m3    vdd   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1p2 d1s1  m2    vdd   vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1p3 t1d   m1    d1s1  vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1p4 t1d   m0    d1s1  vdd  pmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1n1 t1d   m3    d1s2  vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1n2 d1s2  m2    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1n3 d1s2  m1    d1s3  vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum
Nd1n4 d1s3  m0    vss   vss  nmos_lvt  l=20n nfin=1   $ static decode, minimum

* p3 is div_i before its driver, so it serves as the inverted clock.
Xr3   t3d   t3    t3b   div_i p3 vdd vss  div_counter_dff
Xr2   t2d   t2    t2b   div_i p3 vdd vss  div_counter_dff
Xr1   t1d   t1    t1b   div_i p3 vdd vss  div_counter_dff
Xr0   m0    odd   oddb  div_i p3 vdd vss  div_counter_dff

* ==============================================================================
* Feedback
* ==============================================================================
* fbn = not(rst_n and q5b and (oddb or q4b)), low resets the ring to zeros
Nfp1  fbn   rst_n vdd   vdd  pmos_lvt  l=20n nfin=1   $ one fin, parallel pull-up
Nfp2  fbn   p5    vdd   vdd  pmos_lvt  l=20n nfin=1   $ one fin, parallel pull-up
Nfp3  fbs1  oddb  vdd   vdd  pmos_lvt  l=20n nfin=1   $ one fin, parallel pull-up
Nfp4  fbn   q4b   fbs1  vdd  pmos_lvt  l=20n nfin=1   $ one fin, parallel pull-up
Nfn1  fbn   rst_n fbs2  vss  nmos_lvt  l=20n nfin=2   $ three in series
Nfn2  fbs2  p5    fbs3  vss  nmos_lvt  l=20n nfin=2   $ three in series
Nfn3  fbs3  oddb  vss   vss  nmos_lvt  l=20n nfin=2   $ three in series
Nfn4  fbs3  q4b   vss   vss  nmos_lvt  l=20n nfin=2   $ three in series

Nbp   fb    fbn   vdd   vdd  pmos_lvt  l=20n nfin=1   $ one mux input, minimum
Nbn   fb    fbn   vss   vss  nmos_lvt  l=20n nfin=1   $ one mux input, minimum

Nq4p  q4b   p4    vdd   vdd  pmos_lvt  l=20n nfin=1   $ one gate load, minimum
Nq4n  q4b   p4    vss   vss  nmos_lvt  l=20n nfin=1   $ one gate load, minimum
Nq5p  q5    p5    vdd   vdd  pmos_lvt  l=20n nfin=1   $ one gate load, minimum
Nq5n  q5    p5    vss   vss  nmos_lvt  l=20n nfin=1   $ one gate load, minimum

* ==============================================================================
* Johnson ring
* ==============================================================================
* p0 = Q0, p1 = not Q1, p2 = Q2, p3 = not Q3, p4 = Q4, p5 = not Q5. A
* bypassed stage copies the previous stage's data, inverted to match its own
* polarity.
X0    fbn   p0    clk   vdd vss  div_counter_tspc

Nm1a  d1    t1b   fb    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm1b  d1    t1    fb    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm1c  d1    t1    p0    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm1d  d1    t1b   p0    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
X1    d1    p1    clk   vdd vss  div_counter_tspc
Nc1p  d1b   d1    vdd   vdd  pmos_lvt  l=20n nfin=1   $ one mux input, minimum
Nc1n  d1b   d1    vss   vss  nmos_lvt  l=20n nfin=1   $ one mux input, minimum

Nm2a  d2    t2b   d1b   vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm2b  d2    t2    d1b   vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm2c  d2    t2    p1    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm2d  d2    t2b   p1    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
X2    d2    p2    clk   vdd vss  div_counter_tspc
Nc2p  d2b   d2    vdd   vdd  pmos_lvt  l=20n nfin=1   $ one mux input, minimum
Nc2n  d2b   d2    vss   vss  nmos_lvt  l=20n nfin=1   $ one mux input, minimum

Nm3a  d3    t3b   d2b   vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm3b  d3    t3    d2b   vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm3c  d3    t3    p2    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nm3d  d3    t3b   p2    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
X3    d3    p3    clk   vdd vss  div_counter_tspc

X4    p3    p4    clk   vdd vss  div_counter_tspc
X5    p4    p5    clk   vdd vss  div_counter_tspc

* ==============================================================================
* Outputs
* ==============================================================================
Nmqa  dq    t2b   p4    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nmqb  dq    t2    p4    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nmqc  dq    t2    q5    vdd  pmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Nmqd  dq    t2b   q5    vss  nmos_lvt  l=20n nfin=1   $ transmission gate into one TSPC input
Xq    dq    qh    clk   vdd vss  div_counter_tspcn

Nip   div_i p3    vdd   vdd  pmos_lvt  l=20n nfin=2   $ four retiming clocks, detector and bridge
Nin   div_i p3    vss   vss  nmos_lvt  l=20n nfin=2   $ matches Nip
Nqp   div_q qh    vdd   vdd  pmos_lvt  l=20n nfin=1   $ detector input only
Nqn   div_q qh    vss   vss  nmos_lvt  l=20n nfin=1   $ detector input only

* ==============================================================================
* Wire load
* ==============================================================================
Ct3d  t3d   vss   {cwire}
Cd3s  d3s   vss   {cwire}
Ct2d  t2d   vss   {cwire}
Cd2s1 d2s1  vss   {cwire}
Cd2s2 d2s2  vss   {cwire}
Cd2s3 d2s3  vss   {cwire}
Ct1d  t1d   vss   {cwire}
Cd1s1 d1s1  vss   {cwire}
Cd1s2 d1s2  vss   {cwire}
Cd1s3 d1s3  vss   {cwire}
Ct3b  t3b   vss   {cwire}
Ct2b  t2b   vss   {cwire}
Ct1b  t1b   vss   {cwire}
Coddb oddb  vss   {cwire}
Ct3   t3    vss   {cwire}
Ct2   t2    vss   {cwire}
Ct1   t1    vss   {cwire}
Codd  odd   vss   {cwire}
Cfbn  fbn   vss   {cwire}
Cfbs1 fbs1  vss   {cwire}
Cfbs2 fbs2  vss   {cwire}
Cfbs3 fbs3  vss   {cwire}
Cfb   fb    vss   {cwire}
Cq4b  q4b   vss   {cwire}
Cq5   q5    vss   {cwire}
Cp0   p0    vss   {cwire}
Cd1   d1    vss   {cwire}
Cp1   p1    vss   {cwire}
Cd2   d2    vss   {cwire}
Cd1b  d1b   vss   {cwire}
Cd2b  d2b   vss   {cwire}
Cp2   p2    vss   {cwire}
Cd3   d3    vss   {cwire}
Cp3   p3    vss   {cwire}
Cp4   p4    vss   {cwire}
Cp5   p5    vss   {cwire}
Cdq   dq    vss   {cwire}
Cqh   qh    vss   {cwire}
Cdivi div_i vss   {cwire}
Cdivq div_q vss   {cwire}
.ends div_counter

* ------------------------------------------------------------------------------
* div2_tspc_tt.sp    div2_tspc at 8 GHz from a 0.55 V ring swing, tt
* ------------------------------------------------------------------------------
* Run from this folder with a .spiceinit that loads bsimcmg.osdi.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 res_scale=1.00 cap_scale=1.00
.param cwire_nom=0.15f
.param cwire={cwire_nom*cap_scale}
.param fring=8g vring=0.55
.include ../../circuits/div2_tspc.sp
.option gmin=1e-15 rshunt=1e10 method=trap

* ==============================================================================
* Ring-like clock
* ==============================================================================
* Two inverters on the starved supply give the ring's slow edges and swing.
Vdd     vdd   0    {vdd}
Vring   vring 0    {vring}
Vsrc    src   0    pulse(0 {vring} 0 25p 25p {0.5/fring-25p} {1/fring})
Rsrc    src   a    {100*res_scale}
Csrc    a     0    {1f*cap_scale}
Nd1p    b     a    vring vring pmos_lvt l=20n nfin=4
Nd1n    b     a    0     0     nmos_lvt l=20n nfin=3
Nd2p    ring  b    vring vring pmos_lvt l=20n nfin=12
Nd2n    ring  b    0     0     nmos_lvt l=20n nfin=8
Cring   ring  0    {20f*cap_scale}

* ==============================================================================
* Divider and its load
* ==============================================================================
* Vsense only reads the charge the divider draws from the ring node.
Vsense  ring  in   0
Xdiv    in    out  vdd 0 div2_tspc
Cload   out   0    {4f*cap_scale}

* ==============================================================================
* Analysis
* ==============================================================================
.tran 2p 5n 0 2p
.meas tran tout  TRIG v(out) VAL={vdd/2} RISE=5 TARG v(out) VAL={vdd/2} RISE=15
.meas tran tin   TRIG v(in)  VAL={vring/2} RISE=10 TARG v(in) VAL={vring/2} RISE=30
.meas tran ratio PARAM='tout/tin*2'
.meas tran qrise INTEG i(Vsense) FROM=2.5n TO=2.5625n
.meas tran idd   AVG i(Vdd) FROM=1n TO=5n
.end

* ------------------------------------------------------------------------------
* ring_stage.sp    differential ring inverter with cross-coupled latch
* ------------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn vring vss

* inverters
Nmpa  outp inp  vring vring pmos_slvt l=40n nfin=48  $ slvt keeps overdrive on the starved supply, 2x length for flicker
Nmna  outp inp  vss   vss   nmos_slvt l=40n nfin=32  $ matches the pull-up on vring
Nmpb  outn inn  vring vring pmos_slvt l=40n nfin=48  $ as Nmpa
Nmnb  outn inn  vss   vss   nmos_slvt l=40n nfin=32  $ as Nmna

* latch
Nlpa  outp outn vring vring pmos_slvt l=40n nfin=16  $ one third of the inverter, holds the pair differential
Nlna  outp outn vss   vss   nmos_slvt l=40n nfin=12  $ one third of the inverter
Nlpb  outn outp vring vring pmos_slvt l=40n nfin=16  $ as Nlpa
Nlnb  outn outp vss   vss   nmos_slvt l=40n nfin=12  $ as Nlna

* fixed node capacitance
* Each output carries 11 fF of fixed capacitance so that one fine unit moves
* the ring by less than 2 MHz at 6.0 GHz. It also holds the capacitive range
* of the banks near 2.8 at tt.
Cfixp outp vss {11f*cap_scale}
Cfixn outn vss {11f*cap_scale}

* wire load
Coutp outp vss {cwire}
Coutn outn vss {cwire}

.ends ring_stage

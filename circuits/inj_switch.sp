* ------------------------------------------------------------------------------
* inj_switch.sp    injection switch across ring stage 0
* ------------------------------------------------------------------------------
.subckt inj_switch inj_p inj_n outp outn vss

* main switch
Nsw   outp inj_p outn vss nmos_slvt l=20n nfin=48  $ lock range of 40 MHz at N = 24 and 12

* dummies
* Each dummy has half the main switch's fins and turns on as it turns off,
* so it takes back the half of the channel charge and gate feedthrough that
* lands on its node.
Ndp   outp inj_n outp vss nmos_slvt l=20n nfin=24  $ half of Nsw
Ndn   outn inj_n outn vss nmos_slvt l=20n nfin=24  $ half of Nsw
.ends inj_switch

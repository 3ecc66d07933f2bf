* ------------------------------------------------------------------------------
* inj_switch.sp    behavioural injection switch, loop study only
* ------------------------------------------------------------------------------
* A conductance across stage 0 that follows the pulse, with no charge
* injection, so the study sees the pull alone.
.subckt inj_switch inj_p inj_n outp outn vss
.param gon=1m
Bshort outp outn I = gon*max(v(inj_p) - v(vss), 0)/0.7*(v(outp) - v(outn))
.ends inj_switch

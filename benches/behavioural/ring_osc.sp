* ------------------------------------------------------------------------------
* ring_osc.sp    behavioural ring, loop study only
* ------------------------------------------------------------------------------
* Three single-pole differential stages with a tanh transfer. The codes scale
* each stage's time constant as a capacitive bank would, so the period is
* linear in C and F. Not part of the product: the landed loop bench never
* includes it.

.subckt ring_osc p0 n0 p1 n1 p2 n2 coarse0_3 coarse0_2 coarse0_1 coarse0_0 coarse1_3 coarse1_2 coarse1_1 coarse1_0 coarse2_3 coarse2_2 coarse2_1 coarse2_0 fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0 fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0 fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0 vring vdd vss
.param tau0=39.5p kc=0.0458 kf=4.17e-4 gain=4 cnode=10f swing=0.6

* stage loads from the codes
Bload0 load0 vss V = 1 + 3*kc*(8*(0.5+0.5*tanh(40*(v(coarse0_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(coarse0_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(coarse0_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(coarse0_0)/v(vdd)-0.5)))) + 3*kf*(32*(0.5+0.5*tanh(40*(v(fine0_5)/v(vdd)-0.5)))+16*(0.5+0.5*tanh(40*(v(fine0_4)/v(vdd)-0.5)))+8*(0.5+0.5*tanh(40*(v(fine0_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(fine0_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(fine0_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(fine0_0)/v(vdd)-0.5))))
Rload0 load0 vss 1meg
Bload1 load1 vss V = 1 + 3*kc*(8*(0.5+0.5*tanh(40*(v(coarse1_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(coarse1_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(coarse1_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(coarse1_0)/v(vdd)-0.5)))) + 3*kf*(32*(0.5+0.5*tanh(40*(v(fine1_5)/v(vdd)-0.5)))+16*(0.5+0.5*tanh(40*(v(fine1_4)/v(vdd)-0.5)))+8*(0.5+0.5*tanh(40*(v(fine1_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(fine1_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(fine1_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(fine1_0)/v(vdd)-0.5))))
Rload1 load1 vss 1meg
Bload2 load2 vss V = 1 + 3*kc*(8*(0.5+0.5*tanh(40*(v(coarse2_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(coarse2_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(coarse2_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(coarse2_0)/v(vdd)-0.5)))) + 3*kf*(32*(0.5+0.5*tanh(40*(v(fine2_5)/v(vdd)-0.5)))+16*(0.5+0.5*tanh(40*(v(fine2_4)/v(vdd)-0.5)))+8*(0.5+0.5*tanh(40*(v(fine2_3)/v(vdd)-0.5)))+4*(0.5+0.5*tanh(40*(v(fine2_2)/v(vdd)-0.5)))+2*(0.5+0.5*tanh(40*(v(fine2_1)/v(vdd)-0.5)))+1*(0.5+0.5*tanh(40*(v(fine2_0)/v(vdd)-0.5))))
Rload2 load2 vss 1meg

* stages, p_k(t) = p_0(t - kT/6)
Bp0 vss p0 I = cnode/(tau0*v(load0))*(v(vdd)/2 - swing/2*tanh(gain*(v(p2)-v(n2))/swing) - v(p0))
Bn0 vss n0 I = cnode/(tau0*v(load0))*(v(vdd)/2 + swing/2*tanh(gain*(v(p2)-v(n2))/swing) - v(n0))
Bp1 vss p1 I = cnode/(tau0*v(load1))*(v(vdd)/2 + swing/2*tanh(gain*(v(p0)-v(n0))/swing) - v(p1))
Bn1 vss n1 I = cnode/(tau0*v(load1))*(v(vdd)/2 - swing/2*tanh(gain*(v(p0)-v(n0))/swing) - v(n1))
Bp2 vss p2 I = cnode/(tau0*v(load2))*(v(vdd)/2 + swing/2*tanh(gain*(v(p1)-v(n1))/swing) - v(p2))
Bn2 vss n2 I = cnode/(tau0*v(load2))*(v(vdd)/2 - swing/2*tanh(gain*(v(p1)-v(n1))/swing) - v(n2))
Cp0 p0 vss {cnode}
Cn0 n0 vss {cnode}
Cp1 p1 vss {cnode}
Cn1 n1 vss {cnode}
Cp2 p2 vss {cnode}
Cn2 n2 vss {cnode}
Rvring vring vss 100k
.ends ring_osc

* ------------------------------------------------------------------------------
* ring_osc.sp    three-stage differential ring with its banks
* ------------------------------------------------------------------------------
* Stage k drives stage k + 1 straight, p to p, and stage 2 closes the loop on
* stage 0, so each single-ended path inverts three times.

.subckt ring_osc p0 n0 p1 n1 p2 n2
+ coarse0_3 coarse0_2 coarse0_1 coarse0_0
+ coarse1_3 coarse1_2 coarse1_1 coarse1_0
+ coarse2_3 coarse2_2 coarse2_1 coarse2_0
+ fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0
+ fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0
+ fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0
+ vring vdd vss

* stages
Xstage0 p2 n2 p0 n0 vring vss ring_stage
Xstage1 p0 n0 p1 n1 vring vss ring_stage
Xstage2 p1 n1 p2 n2 vring vss ring_stage

* coarse banks
Xcoarse0p p0 coarse0_3 coarse0_2 coarse0_1 coarse0_0 vdd vss cap_coarse
Xcoarse0n n0 coarse0_3 coarse0_2 coarse0_1 coarse0_0 vdd vss cap_coarse
Xcoarse1p p1 coarse1_3 coarse1_2 coarse1_1 coarse1_0 vdd vss cap_coarse
Xcoarse1n n1 coarse1_3 coarse1_2 coarse1_1 coarse1_0 vdd vss cap_coarse
Xcoarse2p p2 coarse2_3 coarse2_2 coarse2_1 coarse2_0 vdd vss cap_coarse
Xcoarse2n n2 coarse2_3 coarse2_2 coarse2_1 coarse2_0 vdd vss cap_coarse

* fine banks
Xfine0p p0 fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0 vdd vss cap_fine
Xfine0n n0 fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0 vdd vss cap_fine
Xfine1p p1 fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0 vdd vss cap_fine
Xfine1n n1 fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0 vdd vss cap_fine
Xfine2p p2 fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0 vdd vss cap_fine
Xfine2n n2 fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0 vdd vss cap_fine

.ends ring_osc

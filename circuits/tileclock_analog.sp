* ------------------------------------------------------------------------------
* tileclock_analog.sp    every analog block of the clock multiplier
* ------------------------------------------------------------------------------
* out_buf has its own supply pin, vdd_out, so that the spine driver's share of
* the power can be read apart from the core. Stage 1 carries the divider on p1
* and the output buffer on n1, as in the oscillator bench. The samplers and the
* injection switch load stages 0 and 2 symmetrically.

.subckt tileclock_analog ref_in clk_out
+ coarse0_3 coarse0_2 coarse0_1 coarse0_0
+ coarse1_3 coarse1_2 coarse1_1 coarse1_0
+ coarse2_3 coarse2_2 coarse2_1 coarse2_0
+ fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0
+ fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0
+ fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0
+ m3 m2 m1 m0 rst_n inj_en bias1 bias0 pd sel_ring en park
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ refclk fd_up fd_beat bb_early bb_pol div_i ref_selected
+ vdd vdd_out vss

* ==============================================================================
* Reference and injection
* ==============================================================================
Xref    ref_in refclk refclk_b vdd vss                         ref_buf
Xpulse  refclk inj_en inj_p inj_n bb_clk vdd vss               pulse_gen
Xinj    inj_p inj_n p0 n0 vss                                  inj_switch

* ==============================================================================
* Ring
* ==============================================================================
Xbias   pd bias1 bias0 vring vdd vss                           bias_pd
Xring   p0 n0 p1 n1 p2 n2
+       coarse0_3 coarse0_2 coarse0_1 coarse0_0
+       coarse1_3 coarse1_2 coarse1_1 coarse1_0
+       coarse2_3 coarse2_2 coarse2_1 coarse2_0
+       fine0_5 fine0_4 fine0_3 fine0_2 fine0_1 fine0_0
+       fine1_5 fine1_4 fine1_3 fine1_2 fine1_1 fine1_0
+       fine2_5 fine2_4 fine2_3 fine2_2 fine2_1 fine2_0
+       vring vdd vss ring_osc

* ==============================================================================
* Samplers, divider and detector
* ==============================================================================
Xbb     bb_clk p0 n0 p2 n2
+       trim6 trim5 trim4 trim3 trim2 trim1 trim0
+       bb_early bb_pol vdd vss                                bb_sampler
Xdiv2   p1 div_clk vdd vss                                     div2_tspc
Xdiv    div_clk m3 m2 m1 m0 rst_n div_i div_q vdd vss          div_counter
Xfd     refclk div_i div_q fd_up fd_beat vdd vss               fd_rot

* ==============================================================================
* Output
* ==============================================================================
Xout    n1 refclk sel_ring en park clk_out ref_selected vdd_out vss out_buf
.ends tileclock_analog

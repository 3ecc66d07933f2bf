* ------------------------------------------------------------------------------
* bb_sampler.sp    behavioural bang-bang samplers, loop study only
* ------------------------------------------------------------------------------
.subckt bb_sampler bb_clk ring0_p ring0_n ring2_p ring2_n
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 bb_early bb_pol vdd vss
Rmid1 vdd mid 1meg
Rmid2 mid vss 1meg
Aclk   [%vd(bb_clk mid)]      [clk]  bb_cmp
Ad0    [%vd(ring0_p ring0_n)] [d0]   bb_cmp
Ad2    [%vd(ring2_p ring2_n)] [d2]   bb_cmp
Aff0   d0 clk null null q0 q0_b  bb_ff
Apol   clk clk2 bb_pol_delay
Aff2   d2 clk2 null null q2 q2_b  bb_ff
Adac   [q0 q2] [bb_early bb_pol] bb_dac
.model bb_cmp       adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model bb_pol_delay d_buffer rise_delay=15e-12 fall_delay=15e-12
.model bb_ff        d_dff clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
.model bb_dac       dac_bridge out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12
.ends bb_sampler

* ------------------------------------------------------------------------------
* div_counter.sp    behavioural divide-by-12 with quadrature, loop study only
* ------------------------------------------------------------------------------
* The modulus inputs are ignored: the study runs at N = 24 alone.
.subckt div_counter clk m3 m2 m1 m0 rst_n div_i div_q vdd vss
Rmid1 vdd mid 1meg
Rmid2 mid vss 1meg
Ain   [%vd(clk mid)] [edge] dc_cmp
Adivi edge i dc_div_i
Adivq edge q dc_div_q
Aout  [i q] [div_i div_q] dc_dac
.model dc_cmp   adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model dc_div_i d_fdiv div_factor=12 high_cycles=6 i_count=0 rise_delay=20e-12 fall_delay=20e-12
.model dc_div_q d_fdiv div_factor=12 high_cycles=6 i_count=9 rise_delay=20e-12 fall_delay=20e-12
.model dc_dac   dac_bridge out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12
.ends div_counter

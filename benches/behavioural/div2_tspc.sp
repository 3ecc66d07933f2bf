* ------------------------------------------------------------------------------
* div2_tspc.sp    behavioural divide-by-two, loop study only
* ------------------------------------------------------------------------------
.subckt div2_tspc in out vdd vss
Rmid1 vdd mid 1meg
Rmid2 mid vss 1meg
Ain   [%vd(in mid)] [clk] d2_cmp
Adiv  clk half d2_div
Aout  [half] [out] d2_dac
.model d2_cmp adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model d2_div d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=10e-12 fall_delay=10e-12
.model d2_dac dac_bridge out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12
.ends div2_tspc

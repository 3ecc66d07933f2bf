* ------------------------------------------------------------------------------
* fd_rot.sp    behavioural rotational frequency detector, loop study only
* ------------------------------------------------------------------------------
* I and Q are sampled on the reference. The sampled I is the beat, and the
* sampled Q at its rise gives the sign.
.subckt fd_rot refclk div_i div_q fd_up fd_beat vdd vss
Rmid1 vdd mid 1meg
Rmid2 mid vss 1meg
Aref  [%vd(refclk mid)] [ref] fd_cmp
Ai    [%vd(div_i mid)]  [i]   fd_cmp
Aq    [%vd(div_q mid)]  [q]   fd_cmp
Affi  i ref null null beat beat_b fd_ff
Affq  q ref null null qs   qs_b   fd_ff
Aup   qs beat null null up  up_b  fd_ff
Aout  [up beat] [fd_up fd_beat] fd_dac
.model fd_cmp adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model fd_ff  d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
.model fd_dac dac_bridge out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12
.ends fd_rot

* ------------------------------------------------------------------------------
* pulse_gen.sp    behavioural pulse generator, loop study only
* ------------------------------------------------------------------------------
* XSPICE gates with stated delays make a 20 ps pulse after each reference
* rise and a sampler clock at the pulse centre.
.subckt pulse_gen refclk inj_en inj_p inj_n bb_clk vdd vss
Rmid1 vdd mid 1meg
Rmid2 mid vss 1meg
Aref  [%vd(refclk mid)] [ref]  pg_cmp
Aen   [%vd(inj_en mid)] [en]   pg_cmp
Adel  ref  late   pg_late
Ainv  late late_b pg_inv
Aand  [ref late_b en] pulse pg_and
Anot  pulse pulse_b pg_inv
Actr  ref  centre pg_centre
Adac  [pulse pulse_b centre] [inj_p inj_n bb_clk] pg_dac
.model pg_cmp    adc_bridge  in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model pg_late   d_buffer    rise_delay=20e-12 fall_delay=20e-12
.model pg_centre d_buffer    rise_delay=11e-12 fall_delay=11e-12
.model pg_inv    d_inverter  rise_delay=1e-12 fall_delay=1e-12
.model pg_and    d_and       rise_delay=1e-12 fall_delay=1e-12
.model pg_dac    dac_bridge  out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12
.ends pulse_gen

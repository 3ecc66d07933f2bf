* ------------------------------------------------------------------------------
* out_buf.sp    behavioural output buffer, loop study only
* ------------------------------------------------------------------------------
* Ring side only; the select, enable and park inputs are not modelled.
.subckt out_buf ring_in refclk sel_ring en park clk_out ref_selected vdd vss
Bdrive drive vss V = v(vdd)*(0.5 + 0.5*tanh(20*(v(ring_in)/v(vdd) - 0.5)))
Rdrive drive clk_out 100
Bstat  stat  vss V = 0
Rstat  stat  ref_selected 1k
Cin    ring_in vss 1f
.ends out_buf

* ------------------------------------------------------------------------------
* ref_buf.sp    behavioural reference buffer, loop study only
* ------------------------------------------------------------------------------
.subckt ref_buf ref_in refclk refclk_b vdd vss
Btrue  true  vss V = v(vdd)*(0.5 + 0.5*tanh(20*(v(ref_in)/v(vdd) - 0.5)))
Bcomp  comp  vss V = v(vdd) - v(true)
Rtrue  true  refclk   200
Rcomp  comp  refclk_b 200
Cin    ref_in vss 1f
Crefclk   refclk   vss 2f
Crefclk_b refclk_b vss 2f
.ends ref_buf

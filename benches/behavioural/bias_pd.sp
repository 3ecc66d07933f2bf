* ------------------------------------------------------------------------------
* bias_pd.sp    behavioural ring supply, loop study only
* ------------------------------------------------------------------------------
.subckt bias_pd pd bias1 bias0 vring vdd vss
Bsupply supply vss V = v(vdd)*(0.5 - 0.5*tanh(20*(v(pd)/v(vdd) - 0.5)))
Rsupply supply vring 10
.ends bias_pd

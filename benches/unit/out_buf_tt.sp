* ------------------------------------------------------------------------------
* out_buf_tt.sp    out_buf duty, delay and power at 6.0 GHz, tt
* ------------------------------------------------------------------------------
* Needs make kit and a .spiceinit in the working folder that loads bsimcmg.osdi.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.70 res_scale=1.00 cap_scale=1.00
.param cwire_nom=0.15f
.param cwire={cwire_nom*cap_scale}
.include ../../build/kit/asap7_cells.sp
.include ../../circuits/ref_buf.sp
.include ../../circuits/out_buf.sp
.option gmin=1e-15 method=trap

* ==============================================================================
* Supplies
* ==============================================================================

Vdd     vdd     0  {vdd}
Vob     vdd_ob  0  {vdd}
Vring   vring   0  0.60

* ==============================================================================
* Ring node, 6.0 GHz
* ==============================================================================
* A transistor inverter on the ring supply gives ring_in a realistic swing
* and edge. Its load stands in for the rest of the ring node.

Vrs     rs      0  pulse(0 0.60 41.7p 33.3p 33.3p 50p 166.67p)
Rrs     rs      rsg  100
Nrp     ring_in rsg vring vring pmos_lvt l=20n nfin=5
Nrn     ring_in rsg 0     0     nmos_lvt l=20n nfin=4
Cring   ring_in 0  4f

* ==============================================================================
* Reference, 250 MHz through the kit buffer and ref_buf
* ==============================================================================

Vref    rin     0  pulse({vdd} 0 0.2n 25p 25p 1.975n 4n)
Rref    rin     rin2  50
Xrb4    0 vdd rin2 ref_in BUFx4_ASAP7_75t_R
Xrbuf   ref_in refclk refclk_b vdd 0 ref_buf
Crefl   refclk  0  {8f*cap_scale}

* ==============================================================================
* Controls through kit buffers, ring selected
* ==============================================================================

Vsel    sel_src  0  {vdd}
Ven     en_src   0  {vdd}
Vpark   park_src 0  0
Xsel    0 vdd sel_src  sel_buf  BUFx2_ASAP7_75t_R
Xen     0 vdd en_src   en_buf   BUFx2_ASAP7_75t_R
Xpark   0 vdd park_src park_buf BUFx2_ASAP7_75t_R

* ==============================================================================
* Device under test and spine
* ==============================================================================

Xob     ring_in refclk sel_buf en_buf park_buf clk_out ref_selected vdd_ob 0 out_buf
Xst     0 vdd ref_selected st_load HB1xp67_ASAP7_75t_R
Csp1    clk_out 0  {30f*cap_scale}
Rsp     clk_out spine {50*res_scale}
Csp2    spine   0  {70f*cap_scale}

* ==============================================================================
* Run
* ==============================================================================
* The switch's keeper loops defeat the operating point, so the run starts
* from uic and nothing is measured before 1.2 ns.

.tran 2p 2.4n 0 2p uic

.control
run
meas tran rise1 when v(spine)=0.35 rise=1 td=1.2n
meas tran fall1 when v(spine)=0.35 fall=1 td=$&rise1
meas tran rise2 when v(spine)=0.35 rise=1 td=$&fall1
meas tran rise7 when v(spine)=0.35 rise=7 td=1.2n
meas tran input when v(ring_in)=0.30 rise=1 td=$&rise1
meas tran output when v(spine)=0.35 rise=1 td=$&input
meas tran iavg avg i(Vob) from=$&rise1 to=$&rise7
let duty_pct = 100*(fall1-rise1)/(rise2-rise1)
let delay_ps = 1e12*(output-input)
let power_mw = -1e3*iavg*0.70
print duty_pct delay_ps power_mw
.endc

.end

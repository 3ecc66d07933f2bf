* ------------------------------------------------------------------------------
* out_buf.sp    glitch-free ring/reference switch and spine driver
* ------------------------------------------------------------------------------

.subckt out_buf ring_in refclk sel_ring en park clk_out ref_selected vdd vss

* ==============================================================================
* Clock conditioning
* ==============================================================================

* ring level converter
* The trip point sits near 0.30 V, the middle of the vring swing, because the
* duty at the spine follows it. rvt keeps the PMOS off with ring_in at vring.
Nconv_p  ring_b  ring_in  vdd  vdd  pmos_rvt  l=20n nfin=2  $ rvt against n lvt sets the trip
Nconv_n  ring_b  ring_in  vss  vss  nmos_lvt  l=20n nfin=3  $ 3 fins centre duty at ss_hot, 0.3 fF on the ring

* ring flop clock, complement
Nringd_p ring_d  ring_b   vdd  vdd  pmos_lvt  l=20n nfin=2  $ eight clock gates, fast to keep overlap short
Nringd_n ring_d  ring_b   vss  vss  nmos_lvt  l=20n nfin=2  $ matches the PMOS above

* reference, inverted and its complement
Nrefb_p  ref_b   refclk   vdd  vdd  pmos_lvt  l=20n nfin=2  $ light load on ref_buf
Nrefb_n  ref_b   refclk   vss  vss  nmos_lvt  l=20n nfin=2  $ matches the PMOS above
Nrefd_p  ref_d   ref_b    vdd  vdd  pmos_lvt  l=20n nfin=1  $ four clock gates
Nrefd_n  ref_d   ref_b    vss  vss  nmos_lvt  l=20n nfin=1  $ matches the PMOS above

* ==============================================================================
* Select logic
* ==============================================================================

Npark_p  park_b  park     vdd  vdd  pmos_lvt  l=20n nfin=1  $ five gate loads, not timing critical
Npark_n  park_b  park     vss  vss  nmos_lvt  l=20n nfin=1  $ matches the PMOS above

* ring request: sel_ring, en, no park, reference side off
Nrw_p1   ring_want_b sel_ring   vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_p2   ring_want_b en         vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_p3   ring_want_b park_b     vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_p4   ring_want_b ref_gate_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_n1   ring_want_b sel_ring   rw_1 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_n2   rw_1        en         rw_2 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_n3   rw_2        park_b     rw_3 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nrw_n4   rw_3        ref_gate_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate

* reference wanted: sel_ring low or park
Nfw_p1   ref_want sel_ring vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfw_p2   ref_want park_b   vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfw_n1   ref_want sel_ring fw_1 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfw_n2   fw_1     park_b   vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate

* reference request: en, wanted, both ring flops off
* Both ring flops are checked, so a ring request already inside the
* synchroniser holds the reference side off until it has drained.
Nfl_p1   ref_load_b en          vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_p2   ref_load_b ref_want    vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_p3   ref_load_b ring_sync_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_p4   ref_load_b ring_gate_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_n1   ref_load_b en          fl_1 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_n2   fl_1       ref_want    fl_2 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_n3   fl_2       ring_sync_b fl_3 vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate
Nfl_n4   fl_3       ring_gate_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, static logic at reference rate

* ==============================================================================
* Ring synchroniser, two static flops on the ring's falling edge
* ==============================================================================
* Both flops take ring_b rising, so a change reaches the mux while the ring
* half is low. park sets both to off through their output gates without a
* clock, which releases a ring that has stopped high or low. Because it
* ignores the ring's phase, park must only rise with the ring stopped or with
* the ring side already off.

* first flop, master
Nsa_tn   sa_a   ring_d  ring_want_b vss  nmos_lvt  l=20n nfin=1  $ open while ring_b low
Nsa_tp   sa_a   ring_b  ring_want_b vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nsa_mp1  sa_x   park    vdd    vdd  pmos_lvt  l=20n nfin=1  $ NOR, park clears the master
Nsa_mp2  sa_m   sa_a    sa_x   vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsa_mn1  sa_m   sa_a    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsa_mn2  sa_m   park    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsa_kp   sa_k   sa_m    vdd    vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Nsa_kn   sa_k   sa_m    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Nsa_fn   sa_a   ring_b  sa_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Nsa_fp   sa_a   ring_d  sa_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

* first flop, slave
Nsb_tn   sb_s   ring_b  sa_m   vss  nmos_lvt  l=20n nfin=1  $ open while ring_b high
Nsb_tp   sb_s   ring_d  sa_m   vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nsb_op1  ring_sync_b sb_s   vdd  vdd  pmos_lvt  l=20n nfin=1  $ NAND, park sets the output
Nsb_op2  ring_sync_b park_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsb_on1  ring_sync_b sb_s   sb_y vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsb_on2  sb_y        park_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nsb_kp   sb_k   ring_sync_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Nsb_kn   sb_k   ring_sync_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Nsb_fn   sb_s   ring_d  sb_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Nsb_fp   sb_s   ring_b  sb_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

* second flop, master
Nga_tn   ga_a   ring_d  ring_sync_b vss  nmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nga_tp   ga_a   ring_b  ring_sync_b vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nga_mp1  ga_x   park    vdd    vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nga_mp2  ga_m   ga_a    ga_x   vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nga_mn1  ga_m   ga_a    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nga_mn2  ga_m   park    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nga_kp   ga_k   ga_m    vdd    vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Nga_kn   ga_k   ga_m    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Nga_fn   ga_a   ring_b  ga_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Nga_fp   ga_a   ring_d  ga_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

* second flop, slave
Ngb_tn   gb_s   ring_b  ga_m   vss  nmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Ngb_tp   gb_s   ring_d  ga_m   vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Ngb_op1  ring_gate_b gb_s   vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Ngb_op2  ring_gate_b park_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Ngb_on1  ring_gate_b gb_s   gb_y vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Ngb_on2  gb_y        park_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Ngb_kp   gb_k   ring_gate_b vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Ngb_kn   gb_k   ring_gate_b vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Ngb_fn   gb_s   ring_d  gb_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Ngb_fp   gb_s   ring_b  gb_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

* ==============================================================================
* Reference flop on the reference's falling edge
* ==============================================================================
* One flop is enough here because ring_gate_b has half a reference cycle,
* 2 ns, to settle before the reference half of the mux opens.

Nfa_tn   fa_a   ref_d   ref_load_b vss  nmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nfa_tp   fa_a   ref_b   ref_load_b vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nfa_mp   fa_m   fa_a    vdd    vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nfa_mn   fa_m   fa_a    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nfa_kp   fa_k   fa_m    vdd    vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Nfa_kn   fa_k   fa_m    vss    vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Nfa_fn   fa_a   ref_b   fa_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Nfa_fp   fa_a   ref_d   fa_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

Nfb_tn   fb_s   ref_b   fa_m   vss  nmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nfb_tp   fb_s   ref_d   fa_m   vdd  pmos_lvt  l=20n nfin=1  $ minimum, clock-gated transfer
Nfb_op   ref_gate_b fb_s vdd  vdd  pmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nfb_on   ref_gate_b fb_s vss  vss  nmos_lvt  l=20n nfin=1  $ minimum, data changes rarely
Nfb_kp   fb_k   ref_gate_b vdd vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper
Nfb_kn   fb_k   ref_gate_b vss vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper
Nfb_fn   fb_s   ref_d   fb_k   vss  nmos_lvt  l=20n nfin=1  $ minimum, keeper path
Nfb_fp   fb_s   ref_b   fb_k   vdd  pmos_lvt  l=20n nfin=1  $ minimum, keeper path

* status
Nst_p    ref_selected ref_gate_b vdd vdd pmos_lvt l=20n nfin=1  $ one bridge or buffer input
Nst_n    ref_selected ref_gate_b vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS above

* ==============================================================================
* Mux and spine driver
* ==============================================================================

* OAI22 on the flop clock nodes themselves, so every gate change lands in a low half
Nmx_p1   clk_mux  ring_b      mx_p vdd  pmos_lvt  l=20n nfin=3  $ ring pair sized for equal rise and fall
Nmx_p2   mx_p     ring_gate_b vdd  vdd  pmos_lvt  l=20n nfin=3  $ series partner of the line above
Nmx_p3   clk_mux  ref_b       mx_q vdd  pmos_lvt  l=20n nfin=2  $ 250 MHz edges need less than the ring pair
Nmx_p4   mx_q     ref_gate_b  vdd  vdd  pmos_lvt  l=20n nfin=2  $ series partner of the line above
Nmx_n1   clk_mux  ring_b      mx_n vss  nmos_lvt  l=20n nfin=3  $ equal rise and fall with the ring pair
Nmx_n2   clk_mux  ring_gate_b mx_n vss  nmos_lvt  l=20n nfin=3  $ equal rise and fall with the ring pair
Nmx_n3   mx_n     ref_b       vss  vss  nmos_lvt  l=20n nfin=3  $ shared stack, sized as the ring pull-down
Nmx_n4   mx_n     ref_gate_b  vss  vss  nmos_lvt  l=20n nfin=3  $ shared stack, sized as the ring pull-down

* tapered chain, about 3 per stage into the spine
Nd1_p    clk_1    clk_mux  vdd  vdd  pmos_lvt  l=20n nfin=2  $ OAI22 fanout about 3
Nd1_n    clk_1    clk_mux  vss  vss  nmos_lvt  l=20n nfin=2  $ matches the PMOS above
Nd2_p    clk_2    clk_1    vdd  vdd  pmos_lvt  l=20n nfin=6  $ fanout 3
Nd2_n    clk_2    clk_1    vss  vss  nmos_lvt  l=20n nfin=6  $ matches the PMOS above
Nd3_p    clk_3    clk_2    vdd  vdd  pmos_lvt  l=20n nfin=20  $ fanout 3.3, drives the last stage
Nd3_n    clk_3    clk_2    vss  vss  nmos_lvt  l=20n nfin=20  $ matches the PMOS above
Nd4_p    clk_out  clk_3    vdd  vdd  pmos_lvt  l=20n nfin=8 m=8  $ PMOS a little weaker, so one more unit
Nd4_n    clk_out  clk_3    vss  vss  nmos_lvt  l=20n nfin=8 m=7  $ 100 fF spine (30 fF, 50 ohm, 70 fF pi), strong to keep rise and fall close at ss_hot

* ==============================================================================
* Wire load
* ==============================================================================

Cring_b       ring_b       vss {cwire}
Cring_d       ring_d       vss {cwire}
Cref_b        ref_b        vss {cwire}
Cref_d        ref_d        vss {cwire}
Cpark_b       park_b       vss {cwire}
Cring_want_b  ring_want_b  vss {cwire}
Crw_1         rw_1         vss {cwire}
Crw_2         rw_2         vss {cwire}
Crw_3         rw_3         vss {cwire}
Cref_want     ref_want     vss {cwire}
Cfw_1         fw_1         vss {cwire}
Cref_load_b   ref_load_b   vss {cwire}
Cfl_1         fl_1         vss {cwire}
Cfl_2         fl_2         vss {cwire}
Cfl_3         fl_3         vss {cwire}
Csa_a         sa_a         vss {cwire}
Csa_x         sa_x         vss {cwire}
Csa_m         sa_m         vss {cwire}
Csa_k         sa_k         vss {cwire}
Csb_s         sb_s         vss {cwire}
Csb_y         sb_y         vss {cwire}
Csb_k         sb_k         vss {cwire}
Cring_sync_b  ring_sync_b  vss {cwire}
Cga_a         ga_a         vss {cwire}
Cga_x         ga_x         vss {cwire}
Cga_m         ga_m         vss {cwire}
Cga_k         ga_k         vss {cwire}
Cgb_s         gb_s         vss {cwire}
Cgb_y         gb_y         vss {cwire}
Cgb_k         gb_k         vss {cwire}
Cring_gate_b  ring_gate_b  vss {cwire}
Cfa_a         fa_a         vss {cwire}
Cfa_m         fa_m         vss {cwire}
Cfa_k         fa_k         vss {cwire}
Cfb_s         fb_s         vss {cwire}
Cfb_k         fb_k         vss {cwire}
Cref_gate_b   ref_gate_b   vss {cwire}
Cref_selected ref_selected vss {cwire}
Cmx_p         mx_p         vss {cwire}
Cmx_q         mx_q         vss {cwire}
Cmx_n         mx_n         vss {cwire}
Cclk_mux      clk_mux      vss {cwire}
Cclk_1        clk_1        vss {cwire}
Cclk_2        clk_2        vss {cwire}
Cclk_3        clk_3        vss {cwire}
Cclk_out      clk_out      vss {cwire}
.ends out_buf

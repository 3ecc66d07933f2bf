* ------------------------------------------------------------------------------
* pulse_gen.sp    injection pulse and its sampler clock
* ------------------------------------------------------------------------------
* The pulse runs from the rise of p1 to the fall of n3, two stages of a
* differential delay line. bb_clk is p0 through a copy of the pulse gate,
* about 40 ps (tt) before the pulse centre, because the sampler's trimmed
* delay needs that lead to put its null either side of the lock point. Each
* stage carries a cross-coupled pair that pulls its two rails together.

.subckt pulse_gen refclk inj_en inj_p inj_n bb_clk vdd vss

* ==============================================================================
* Rail split
* ==============================================================================
* An always-on transmission gate gives the true rail about one inverter of
* delay, so p1 and n1 start close and the latches need not pull far.
Nps0 n0 refclk vdd vdd pmos_lvt l=40n nfin=2   $ same drive as the stage 1 inverters
Nns0 n0 refclk vss vss nmos_lvt l=40n nfin=2
Ntn0 p0 vdd    refclk vss nmos_lvt l=40n nfin=2  $ delay matched to Nps0 and Nns0
Ntp0 p0 vss    refclk vdd pmos_lvt l=40n nfin=2

* ==============================================================================
* Differential delay line
* ==============================================================================
* stage 1
Npa1 p1 n0     vdd vdd pmos_lvt l=40n nfin=2   $ stage delay sets half the pulse width
Nna1 p1 n0     vss vss nmos_lvt l=40n nfin=2
Npb1 n1 p0     vdd vdd pmos_lvt l=40n nfin=2
Nnb1 n1 p0     vss vss nmos_lvt l=40n nfin=2
Npc1 p1 n1     vdd vdd pmos_lvt l=40n nfin=1   $ weak cross-couple aligns p1 and n1
Nnc1 p1 n1     vss vss nmos_lvt l=40n nfin=1
Npd1 n1 p1     vdd vdd pmos_lvt l=40n nfin=1
Nnd1 n1 p1     vss vss nmos_lvt l=40n nfin=1

* stage 2
Npa2 p2 n1     vdd vdd pmos_lvt l=40n nfin=2
Nna2 p2 n1     vss vss nmos_lvt l=40n nfin=2
Npb2 n2 p1     vdd vdd pmos_lvt l=40n nfin=2
Nnb2 n2 p1     vss vss nmos_lvt l=40n nfin=2
Npc2 p2 n2     vdd vdd pmos_lvt l=40n nfin=1
Nnc2 p2 n2     vss vss nmos_lvt l=40n nfin=1
Npd2 n2 p2     vdd vdd pmos_lvt l=40n nfin=1
Nnd2 n2 p2     vss vss nmos_lvt l=40n nfin=1

* stage 3
Npa3 p3 n2     vdd vdd pmos_lvt l=40n nfin=2
Nna3 p3 n2     vss vss nmos_lvt l=40n nfin=2
Npb3 n3 p2     vdd vdd pmos_lvt l=40n nfin=2
Nnb3 n3 p2     vss vss nmos_lvt l=40n nfin=2
Npc3 p3 n3     vdd vdd pmos_lvt l=40n nfin=1
Nnc3 p3 n3     vss vss nmos_lvt l=40n nfin=1
Npd3 n3 p3     vdd vdd pmos_lvt l=40n nfin=1
Nnd3 n3 p3     vss vss nmos_lvt l=40n nfin=1

* ==============================================================================
* Enable
* ==============================================================================
Npen en_b inj_en vdd vdd pmos_lvt l=20n nfin=1  $ static control
Nnen en_b inj_en vss vss nmos_lvt l=20n nfin=1

* ==============================================================================
* Pulse gate, inj_p = p1 and n3 and inj_en
* ==============================================================================
Npg1 pulse_b p1     vdd vdd pmos_lvt l=20n nfin=4
Npg2 pulse_b n3     vdd vdd pmos_lvt l=20n nfin=4  $ fall edge of the pulse
Npg3 pulse_b inj_en vdd vdd pmos_lvt l=20n nfin=4
Nng1 pulse_b p1     sp1 vss nmos_lvt l=20n nfin=8  $ rise edge, top of the stack
Nng2 sp1     n3     sp2 vss nmos_lvt l=20n nfin=8
Nng3 sp2     inj_en vss vss nmos_lvt l=20n nfin=8
Npo1 inj_p   pulse_b vdd vdd pmos_lvt l=20n nfin=16 $ drives the switch gate
Nno1 inj_p   pulse_b vss vss nmos_lvt l=20n nfin=16

* ==============================================================================
* Complement gate, inj_n = n1 or p3 or not inj_en
* ==============================================================================
* A NOR of the opposite rails makes inj_n with the same two-gate delay as
* inj_p, so the dummy switches turn on as the main switch turns off.
Npm1 pulse_n n1     sm1 vdd pmos_lvt l=20n nfin=8
Npm2 sm1     p3     sm2 vdd pmos_lvt l=20n nfin=8
Npm3 sm2     en_b   vdd vdd pmos_lvt l=20n nfin=8
Nnm1 pulse_n n1     vss vss nmos_lvt l=20n nfin=4
Nnm2 pulse_n p3     vss vss nmos_lvt l=20n nfin=4
Nnm3 pulse_n en_b   vss vss nmos_lvt l=20n nfin=4
Npo2 inj_n   pulse_n vdd vdd pmos_lvt l=20n nfin=16 $ drives both half-size dummies
Nno2 inj_n   pulse_n vss vss nmos_lvt l=20n nfin=16

* ==============================================================================
* Sampler clock, copy of the pulse gate on p0
* ==============================================================================
Npr1 clk_b   p0     vdd vdd pmos_lvt l=20n nfin=4  $ copy of Npg1
Nnr1 clk_b   p0     sr1 vss nmos_lvt l=20n nfin=8  $ copy of Nng1
Nnr2 sr1     vdd    sr2 vss nmos_lvt l=20n nfin=16 $ twice Nng2
Nnr3 sr2     vdd    vss vss nmos_lvt l=20n nfin=16 $ as Nnr2
Npo3 bb_clk  clk_b  vdd vdd pmos_lvt l=20n nfin=3  $ fanout of the pulse driver on the switch gate
Nno3 bb_clk  clk_b  vss vss nmos_lvt l=20n nfin=3

* rail split, stage 2 and stage 3 loads
Npx0 n0load  n0     vdd vdd pmos_lvt l=20n nfin=4  $ balances n0 against the copy gate on p0
Nnx0 n0load  n0     vss vss nmos_lvt l=20n nfin=8
Npx2 p2load  p2     vdd vdd pmos_lvt l=20n nfin=1  $ keeps the pulse width at 28.7 ps with the replica moved off p2
Nnx2 p2load  p2     vss vss nmos_lvt l=20n nfin=2
Npy2 n2load  n2     vdd vdd pmos_lvt l=20n nfin=1  $ as Npx2
Nny2 n2load  n2     vss vss nmos_lvt l=20n nfin=2
Npx3 n3load  n3     vdd vdd pmos_lvt l=20n nfin=4  $ stage 3 keeps the load it had with the copy gate on p3
Nnx3 n3load  n3     vss vss nmos_lvt l=20n nfin=8
Npz3 p3load  p3     vdd vdd pmos_lvt l=20n nfin=4  $ as Npx3
Nnz3 p3load  p3     vss vss nmos_lvt l=20n nfin=8

* ==============================================================================
* Wire load
* ==============================================================================
Cn0      n0      vss {cwire}
Cp0      p0      vss {cwire}
Cp1      p1      vss {cwire}
Cn1      n1      vss {cwire}
Cp2      p2      vss {cwire}
Cn2      n2      vss {cwire}
Cp3      p3      vss {cwire}
Cn3      n3      vss {cwire}
Cen_b    en_b    vss {cwire}
Cpulse_b pulse_b vss {cwire}
Csp1     sp1     vss {cwire}
Csp2     sp2     vss {cwire}
Cpulse_n pulse_n vss {cwire}
Csm1     sm1     vss {cwire}
Csm2     sm2     vss {cwire}
Cclk_b   clk_b   vss {cwire}
Csr1     sr1     vss {cwire}
Csr2     sr2     vss {cwire}
Cp2load  p2load  vss {cwire}
Cn2load  n2load  vss {cwire}
Cn3load  n3load  vss {cwire}
Cp3load  p3load  vss {cwire}
Cn0load  n0load  vss {cwire}
Cinj_p   inj_p   vss {cwire}
Cinj_n   inj_n   vss {cwire}
Cbb_clk  bb_clk  vss {cwire}
.ends pulse_gen

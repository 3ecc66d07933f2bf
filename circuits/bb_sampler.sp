* ------------------------------------------------------------------------------
* bb_sampler.sp    bang-bang samplers on ring stages 0 and 2
* ------------------------------------------------------------------------------
* Each sampler is a track-and-hold followed by a PMOS-input StrongARM stage
* and a NOR latch, with its own clock chain. The hold switches track the ring
* all through the reference cycle except for a window of about 50 ps (tt)
* that opens on the rising edge of the chain's delayed clock, because a load
* that follows bb_clk moves the ring period between the two halves of the
* reference cycle. The NAND of that clock and a copy delayed by five
* long-channel inverters opens the switches. The StrongARM fires two gates
* later, decides on the held input and resets two gates after the window
* closes, and the NOR latch holds the decision for the rest of the cycle.
*
* The stage 0 sampler (bb_early) takes its clock through the trimmed delay,
* and bb_clk leads the pulse centre by about 40 ps (tt) so that the trim can
* put the null either side of the lock point. Code 64 is nominal, and each
* code up moves the null about 0.4 ps later at every corner. The stage 2
* sampler (bb_pol) takes its clock through a fixed delay that the trim does
* not move, and samples about 15 ps (tt) after the stage 0 sampler at code
* 64, near the middle between stage 2's crossings at the lock points.

.subckt bb_sampler bb_clk ring0_p ring0_n ring2_p ring2_n
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 bb_early bb_pol vdd vss

* ==============================================================================
* Trim
* ==============================================================================
* A trim line at vdd holds its varactor out of inversion, so a 1 takes its
* capacitance off clk_dly and brings the sampling edge earlier. Bit k holds
* 2^k fins of one device, so the delay falls monotonically with the code.
Nptd clk_dly  bb_clk  vdd   vdd pmos_lvt l=20n nfin=4  $ resets clk_dly within the low half of the reference
Nntd clk_dly  bb_clk  vss   vss nmos_lvt l=20n nfin=4  $ with the 88n unit gives about 0.4 ps a code at every corner
Ntr6 trim6    clk_dly trim6 vss nmos_lvt l=88n nfin=64 $ 64 units
Ntr5 trim5    clk_dly trim5 vss nmos_lvt l=88n nfin=32 $ 32 units
Ntr4 trim4    clk_dly trim4 vss nmos_lvt l=88n nfin=16 $ 16 units
Ntr3 trim3    clk_dly trim3 vss nmos_lvt l=88n nfin=8  $ 8 units
Ntr2 trim2    clk_dly trim2 vss nmos_lvt l=88n nfin=4  $ 4 units
Ntr1 trim1    clk_dly trim1 vss nmos_lvt l=88n nfin=2  $ 2 units
Ntr0 trim0    clk_dly trim0 vss nmos_lvt l=88n nfin=1  $ unit: over 4x length for an on/off ratio near 8, so code 127 is still fast
Nptr clk_trim clk_dly vdd   vdd pmos_lvt l=20n nfin=2  $ restores the slow edge of clk_dly
Nntr clk_trim clk_dly vss   vss nmos_lvt l=20n nfin=2

* ==============================================================================
* Stage 2 delay
* ==============================================================================
* The stage 2 instant must lie near the middle between stage 2's crossings
* whatever the code, so it takes its own fixed delay from bb_clk. A half-size
* copy of the trim inverter drives units of the same varactor, so its edge
* tracks clk_dly over process, supply and temperature, and two long-channel
* inverters add a delay that grows at the slow corner, where the ring's
* stage 2 crossing lies nearer the sampling instant.
Nppd pol_dly  bb_clk   vdd vdd pmos_lvt l=20n nfin=2  $ half of Nptd, light load on bb_clk
Nnpd pol_dly  bb_clk   vss vss nmos_lvt l=20n nfin=2
Nfon vss      pol_dly  vss vss nmos_lvt l=88n nfin=26 $ code 64's 31.5 units at half size less 6, sets the delay with the gates below
Nfof vdd      pol_dly  vdd vss nmos_lvt l=88n nfin=32 $ code 64's trim6 at half size, held off
Npps pol_slow pol_dly  vdd vdd pmos_lvt l=20n nfin=1  $ half of Nptr
Nnps pol_slow pol_dly  vss vss nmos_lvt l=20n nfin=1
Nppw pol_wait pol_slow vdd vdd pmos_lvt l=40n nfin=1  $ long channel, about 9 ps each at tt
Nnpw pol_wait pol_slow vss vss nmos_lvt l=40n nfin=1
Nppc pol_clk  pol_wait vdd vdd pmos_lvt l=40n nfin=1
Nnpc pol_clk  pol_wait vss vss nmos_lvt l=40n nfin=1

* ==============================================================================
* Stage 0 clocks
* ==============================================================================
* window delay
Npd1 late1  clk_trim vdd vdd pmos_lvt l=40n nfin=1   $ long channel for delay
Nnd1 late1  clk_trim vss vss nmos_lvt l=40n nfin=1
Npd2 late2  late1  vdd vdd pmos_lvt l=40n nfin=1
Nnd2 late2  late1  vss vss nmos_lvt l=40n nfin=1
Npd3 late3  late2  vdd vdd pmos_lvt l=40n nfin=1
Nnd3 late3  late2  vss vss nmos_lvt l=40n nfin=1
Npd4 late4  late3  vdd vdd pmos_lvt l=40n nfin=1
Nnd4 late4  late3  vss vss nmos_lvt l=40n nfin=1
Npd5 late_b late4  vdd vdd pmos_lvt l=40n nfin=1     $ five stages let the StrongARM resolve 1 mV
Nnd5 late_b late4  vss vss nmos_lvt l=40n nfin=1

* hold gate, clk_b = clk_trim nand late_b
Npck clk_b    clk_trim vdd   vdd pmos_lvt l=20n nfin=1 $ keeper only, Npcw lifts clk_b first
Npcw clk_b    late_b vdd   vdd pmos_lvt l=20n nfin=2 $ closes the window, timing not critical
Nnck clk_b    clk_trim stack vss nmos_lvt l=20n nfin=5 $ sampling edge on top, opens the switches as the former inverter did
Nncw stack    late_b vss   vss nmos_lvt l=20n nfin=8  $ on and discharged before each edge

Npcd clk_mid  clk_b  vdd vdd pmos_lvt l=20n nfin=2
Nncd clk_mid  clk_b  vss vss nmos_lvt l=20n nfin=2
Npcl clk_late clk_mid vdd vdd pmos_lvt l=20n nfin=4     $ drives a tail and four resets
Nncl clk_late clk_mid vss vss nmos_lvt l=20n nfin=4

* ==============================================================================
* Stage 2 clocks
* ==============================================================================
* window delay
Npq1 pol_late1  pol_clk   vdd vdd pmos_lvt l=40n nfin=1  $ as the stage 0 window
Nnq1 pol_late1  pol_clk   vss vss nmos_lvt l=40n nfin=1
Npq2 pol_late2  pol_late1 vdd vdd pmos_lvt l=40n nfin=1
Nnq2 pol_late2  pol_late1 vss vss nmos_lvt l=40n nfin=1
Npq3 pol_late3  pol_late2 vdd vdd pmos_lvt l=40n nfin=1
Nnq3 pol_late3  pol_late2 vss vss nmos_lvt l=40n nfin=1
Npq4 pol_late4  pol_late3 vdd vdd pmos_lvt l=40n nfin=1
Nnq4 pol_late4  pol_late3 vss vss nmos_lvt l=40n nfin=1
Npq5 pol_late_b pol_late4 vdd vdd pmos_lvt l=40n nfin=1
Nnq5 pol_late_b pol_late4 vss vss nmos_lvt l=40n nfin=1

* hold gate, pol_clk_b = pol_clk nand pol_late_b
Npqk pol_clk_b pol_clk    vdd       vdd pmos_lvt l=20n nfin=1 $ as the stage 0 gate
Npqw pol_clk_b pol_late_b vdd       vdd pmos_lvt l=20n nfin=2
Nnqk pol_clk_b pol_clk    pol_stack vss nmos_lvt l=20n nfin=5
Nnqw pol_stack pol_late_b vss       vss nmos_lvt l=20n nfin=8

Npqd pol_mid  pol_clk_b vdd vdd pmos_lvt l=20n nfin=2
Nnqd pol_mid  pol_clk_b vss vss nmos_lvt l=20n nfin=2
Npql pol_late pol_mid   vdd vdd pmos_lvt l=20n nfin=4  $ as clk_late, a tail and four resets
Nnql pol_late pol_mid   vss vss nmos_lvt l=20n nfin=4

* ==============================================================================
* Stage 0 sampler
* ==============================================================================
Nh0p h0p   clk_b   ring0_p vss nmos_slvt l=20n nfin=4  $ hold switch, about 2 ps of tracking lag
Nh0n h0n   clk_b   ring0_n vss nmos_slvt l=20n nfin=4

Nt0  tail0 clk_late vdd   vdd pmos_lvt l=20n nfin=8    $ tail, four times the pair to decide inside the window
Ni0p x0p   h0p     tail0 vdd pmos_lvt l=20n nfin=2     $ small hold capacitance
Ni0n x0n   h0n     tail0 vdd pmos_lvt l=20n nfin=2
Nc0p o0p   o0n     x0p   vdd pmos_lvt l=20n nfin=2     $ regeneration
Nc0n o0n   o0p     x0n   vdd pmos_lvt l=20n nfin=2
Nl0p o0p   o0n     vss   vss nmos_lvt l=20n nfin=2
Nl0n o0n   o0p     vss   vss nmos_lvt l=20n nfin=2
Nr0a o0p   clk_late vss  vss nmos_lvt l=20n nfin=1     $ reset
Nr0b o0n   clk_late vss  vss nmos_lvt l=20n nfin=1
Nr0c x0p   clk_late vss  vss nmos_lvt l=20n nfin=1     $ clears the pair drains
Nr0d x0n   clk_late vss  vss nmos_lvt l=20n nfin=1

* latch, o0n rises when ring0_p is the higher input
Nq0a s0       o0n        vdd vdd pmos_lvt l=20n nfin=2 $ NOR stack
Nq0b early_b  bb_early   s0  vdd pmos_lvt l=20n nfin=2
Nq0c early_b  o0n        vss vss nmos_lvt l=20n nfin=1
Nq0d early_b  bb_early   vss vss nmos_lvt l=20n nfin=1
Nq0e r0       o0p        vdd vdd pmos_lvt l=20n nfin=2
Nq0f bb_early early_b    r0  vdd pmos_lvt l=20n nfin=2
Nq0g bb_early o0p        vss vss nmos_lvt l=20n nfin=1
Nq0h bb_early early_b    vss vss nmos_lvt l=20n nfin=1

* ==============================================================================
* Stage 2 sampler
* ==============================================================================
Nh2p h2p   pol_clk_b ring2_p vss nmos_slvt l=20n nfin=4 $ same as stage 0
Nh2n h2n   pol_clk_b ring2_n vss nmos_slvt l=20n nfin=4

Nt2  tail2 pol_late vdd   vdd pmos_lvt l=20n nfin=8
Ni2p x2p   h2p     tail2 vdd pmos_lvt l=20n nfin=2
Ni2n x2n   h2n     tail2 vdd pmos_lvt l=20n nfin=2
Nc2p o2p   o2n     x2p   vdd pmos_lvt l=20n nfin=2
Nc2n o2n   o2p     x2n   vdd pmos_lvt l=20n nfin=2
Nl2p o2p   o2n     vss   vss nmos_lvt l=20n nfin=2
Nl2n o2n   o2p     vss   vss nmos_lvt l=20n nfin=2
Nr2a o2p   pol_late vss  vss nmos_lvt l=20n nfin=1
Nr2b o2n   pol_late vss  vss nmos_lvt l=20n nfin=1
Nr2c x2p   pol_late vss  vss nmos_lvt l=20n nfin=1
Nr2d x2n   pol_late vss  vss nmos_lvt l=20n nfin=1

* latch, o2n rises when ring2_p is the higher input
Nq2a s2       o2n        vdd vdd pmos_lvt l=20n nfin=2
Nq2b pol_b    bb_pol     s2  vdd pmos_lvt l=20n nfin=2
Nq2c pol_b    o2n        vss vss nmos_lvt l=20n nfin=1
Nq2d pol_b    bb_pol     vss vss nmos_lvt l=20n nfin=1
Nq2e r2       o2p        vdd vdd pmos_lvt l=20n nfin=2
Nq2f bb_pol   pol_b      r2  vdd pmos_lvt l=20n nfin=2
Nq2g bb_pol   o2p        vss vss nmos_lvt l=20n nfin=1
Nq2h bb_pol   pol_b      vss vss nmos_lvt l=20n nfin=1

* ==============================================================================
* Wire load
* ==============================================================================
Cclk_dly    clk_dly    vss {cwire}
Cclk_trim   clk_trim   vss {cwire}
Clate1      late1      vss {cwire}
Clate2      late2      vss {cwire}
Clate3      late3      vss {cwire}
Clate4      late4      vss {cwire}
Clate_b     late_b     vss {cwire}
Cclk_b      clk_b      vss {cwire}
Cstack      stack      vss {cwire}
Cclk_mid    clk_mid    vss {cwire}
Cclk_late   clk_late   vss {cwire}
Cpol_dly    pol_dly    vss {cwire}
Cpol_slow   pol_slow   vss {cwire}
Cpol_wait   pol_wait   vss {cwire}
Cpol_clk    pol_clk    vss {cwire}
Cpol_late1  pol_late1  vss {cwire}
Cpol_late2  pol_late2  vss {cwire}
Cpol_late3  pol_late3  vss {cwire}
Cpol_late4  pol_late4  vss {cwire}
Cpol_late_b pol_late_b vss {cwire}
Cpol_clk_b  pol_clk_b  vss {cwire}
Cpol_stack  pol_stack  vss {cwire}
Cpol_mid    pol_mid    vss {cwire}
Cpol_late   pol_late   vss {cwire}
Ch0p        h0p        vss {cwire}
Ch0n        h0n        vss {cwire}
Ctail0      tail0      vss {cwire}
Cx0p        x0p        vss {cwire}
Cx0n        x0n        vss {cwire}
Co0p        o0p        vss {cwire}
Co0n        o0n        vss {cwire}
Cs0         s0         vss {cwire}
Cr0         r0         vss {cwire}
Cearly_b    early_b    vss {cwire}
Cbb_early   bb_early   vss {cwire}
Ch2p        h2p        vss {cwire}
Ch2n        h2n        vss {cwire}
Ctail2      tail2      vss {cwire}
Cx2p        x2p        vss {cwire}
Cx2n        x2n        vss {cwire}
Co2p        o2p        vss {cwire}
Co2n        o2n        vss {cwire}
Cs2         s2         vss {cwire}
Cr2         r2         vss {cwire}
Cpol_b      pol_b      vss {cwire}
Cbb_pol     bb_pol     vss {cwire}
.ends bb_sampler

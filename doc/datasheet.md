<!-- ------------------------------------------------------------------------
     datasheet.md    hazardfree-tileclock datasheet
     ------------------------------------------------------------------------ -->

# hazardfree-tileclock datasheet

## 1 Design

hazardfree-tileclock multiplies a shared 250 MHz reference by N = 12, 14, ..., 24 into a 3.0 to 6.0 GHz tile clock. A three-stage differential ring is injection locked to the reference once per reference cycle. A pulse of about 20 ps, fired on each rising reference edge, shorts the two outputs of ring stage 0, which pulls the ring's phase to the reference every N ring cycles. The injection corrects phase only, so the ring's free-running frequency is held inside the lock range by switched capacitor banks on every stage. A static bias band in the ring's light starving header takes out the process and supply spread once at start-up.

The ring's free-running frequency is set by an effective coarse code C (0 to 45) and fine code F (0 to 189). Stage k (0, 1, 2) receives floor((C + k) / 3) and floor((F + k) / 3), so every step of C or F moves exactly one stage's bank by one unit. A higher code adds capacitance and lowers the frequency. Coarse units are identical cells, so every C step adds the same capacitance. Fine units are weighted by fin count.

Once injection is on, a bang-bang sampler compares the ring's stage-0 crossing with the centre of the injection pulse, and the logic steps F slowly to track temperature. The injection can lock on either crossing of stage 0, half a ring cycle apart, so a second sampler on stage 2 reports which one holds, and the logic takes bb_early XOR bb_pol as the sign. A 1 means the ring runs fast and F is raised.

## 2 Blocks

Every analog block is a subcircuit in circuits/, one block a file. The table lists the leaf blocks and their ports.

| Block       | Ports                                                  | Function |
|-------------|--------------------------------------------------------|----------|
| ref_buf     | ref_in refclk refclk_b vdd vss                          | squares the reference for the logic, pulse generator and detector |
| pulse_gen   | refclk inj_en inj_p inj_n bb_clk vdd vss                | fixed-width injection pulse, its complement, and bb_clk from the pulse centre |
| inj_switch  | inj_p inj_n outp outn vss                               | NMOS across stage 0 with half-size dummies |
| ring_stage  | inp inn outp outn vring vss                             | two inverters and a cross-coupled latch |
| cap_coarse  | node c3 c2 c1 c0 vdd vss                                | coarse bank of identical varactor units |
| cap_fine    | node f5 f4 f3 f2 f1 f0 vdd vss                          | binary fine bank |
| div2_tspc   | in out vdd vss                                          | TSPC divide-by-two of a ring node |
| div_counter | clk m3 m2 m1 m0 rst_n div_i div_q vdd vss               | loadable counter dividing by M = N / 2, with a quadrature output |
| fd_rot      | refclk div_i div_q fd_up fd_beat vdd vss                | quadrature-sampling rotational frequency detector |
| bb_sampler  | bb_clk ring0_p ring0_n ring2_p ring2_n bb_early bb_pol vdd vss | sense-amplifier flip-flops on stages 0 and 2 |
| out_buf     | ring_in refclk sel_ring en park clk_out ref_selected vdd vss | glitch-free ring and reference switch, tapered driver into the spine |
| bias_pd     | pd bias1 bias0 vring vdd vss                            | starving header, 2-bit bias band and power-down |

The parents ring_osc (three stages with their six coarse and six fine banks) and tileclock_analog (every block joined) are included by the testbenches. Every local net carries 0.15 fF of wire capacitance (parameter cwire), doubled in the wire study.

## 3 Start-up and band selection

Each ratio has its own bias band, chosen at calibration with injection off and stored in the code table with its C and F. The header of bias_pd has a main segment and three more segments, and a higher band switches segments off and runs slower. Adjacent bands lie 15 to 23% apart. A ratio change loads band, C and F together.

At a fixed code the ring's frequency falls by 1.19 to 1.28 from -20 to 110 °C, and a tile calibrates at whatever temperature it starts, so the band of a ratio must hold its target over the whole ramp from either end. The tile does not know its temperature. At calibration the logic counts the frequency of every band at both ends of its range, the top at C = 0, F = 0 and the bottom at C = 45, F = 189, and bounds where those ends can move over the ramp:

    hot top     >= max(measured top / TOP_DROP, TOP_SLOW_HOT[band])
    cold bottom <= min(measured bottom x BOTTOM_RISE, BOTTOM_FAST_COLD[band])

A band serves the target f if f + m lies at or below the hot top and f - m at or above the cold bottom. The margin m is 8 fine steps plus half the lock range, with the fine step taken as FINE_STEP_6G x (f / 6 GHz)^2. Among the bands that serve, the one with the largest min(ln(hot top / (f + m)), ln((f - m) / cold bottom)) is taken, and a tie goes to the faster band. If no band serves a ratio, calibration fails and reports it. A count at the middle code would mislead, because the middle code sits 7 to 18% below the log centre of a band.

The table lists the constants of each band. They are the band ends of the first ring at the slow corner at 110 °C and at the fast corner at -20 °C (schematic, codes at the rails), until the model's fits replace them.

| Band | TOP_SLOW_HOT (GHz) | BOTTOM_FAST_COLD (GHz) |
|------|--------------------|------------------------|
| 0    | 6.313              | 4.425                  |
| 1    | 5.637              | 3.789                  |
| 2    | 4.971              | 3.189                  |
| 3    | 4.216              | 2.560                  |

The table lists the constants shared by every band.

| Constant        | Value  | Meaning |
|-----------------|--------|---------|
| TOP_DROP        | 1.20   | largest fall of a band's top from -20 to 110 °C |
| BOTTOM_RISE     | 1.28   | largest rise of a band's bottom from 110 to -20 °C |
| FINE_STEP_6G    | 2.0 MHz | fine step budget at 6.0 GHz |
| FINE_MARGIN     | 8      | fine steps kept to either bound |
| HALF_LOCK_RANGE | 20 MHz | half the two-sided lock range |

With these constants 6.0 GHz needs a hot top of at least 6.036 GHz and 3.0 GHz a cold bottom of at most 2.976 GHz. The oscillator testbench applies the same rule (lib/tcl/bandrule.tcl) to the band ends it measures at the corner's temperature, sweeps the bands chosen for 3.0 and 6.0 GHz, and judges fmin in the band for 3.0 GHz, fmax in the band for 6.0 GHz and the coarse overlap in both.

The start-up sequencer, coarse band search, lock detector, code table and register block are not built yet. Their rules are given here so that the logic and its bench follow them.

- The coarse search uses a Gray-coded count of divided ring cycles over a window of reference cycles. fd_rot is used only once the count is within one of the window, because a sampled detector aliases at whole multiples of the reference.
- Lock requires an exact count over the window, no ordered rotation of fd_rot, and bb_pol constant through the window. A slipping ring toggles bb_pol twice per slipped ring cycle, while its divided count can still read exact.
- The Gray count is captured on both reference edges, and the capture farther from div_i's edge is used for the whole window, so a div_i edge on the sampling edge cannot give W - 1 or W + 1 in true lock.
- The register that drives the banks and the divider modulus is placed beside the pulse generator and clocked from its edge, matched to the injection within 20 ps at every corner. A ratio change then starts within 0.06 ring cycle of the injection.
- A ratio change is accepted only between 12 and 24 and outside calibration; any other request is refused with a status bit and changes nothing.

## 4 Tracking

The bang-bang sampler cannot judge the ring while the pulse shorts stage 0, because the shorted stage follows its input and reads "fast" at zero frequency offset. The tracking filter (rtl/bb_track.sv) therefore drops the injection on one reference cycle in 16 (inj_en low, launched on the falling refclk edge so that a pulse is never cut) and takes its decision only from the sampler result of that cycle, when bb_clk samples the undisturbed ring at the replica of the pulse centre. bb_early and bb_pol pass through two-flop synchronisers, and each decision adds +1 or -1 to an accumulator. F steps by one when the accumulator reaches 4, so one step takes at least 64 reference cycles and the loop bandwidth is about 0.8 MHz. F is clamped at 0 and 189, and a status bit reports a code at a rail. Coarse rollover is not built yet.

The table lists the tracking parameters.

| Parameter   | Value | Reason |
|-------------|-------|--------|
| DROP_PERIOD | 16    | a dropped cycle lets the ring run 2N cycles unpulled, about 2.7 ps of drift at 6 GHz, against about 18 ps of correction per pulse |
| THRESHOLD   | 4     | 16 x 4 = 64 reference cycles per step, bandwidth about 0.8 MHz |
| FINE_RESET  | 95    | middle of the fine range |
| COARSE_RESET| 23    | middle of the coarse range |

<!-- ------------------------------------------------------------------------
     datasheet.md    hazardfree-tileclock datasheet
     ------------------------------------------------------------------------ -->

# hazardfree-tileclock datasheet

## 1 Design

hazardfree-tileclock multiplies a shared 250 MHz reference by N = 12, 14, ..., 24 into a 3.0 to 6.0 GHz tile clock. A three-stage differential ring is injection locked to the reference once per reference cycle. A pulse of about 20 ps, fired on each rising reference edge, shorts the two outputs of ring stage 0, which pulls the ring's phase to the reference every N ring cycles. The injection corrects phase only, so the ring's free-running frequency is held inside the lock range by switched capacitor banks on every stage. A bias band in the ring's light starving header takes out the process and supply spread, and each ratio keeps its own band, chosen at calibration.

The ring's free-running frequency is set by an effective coarse code C (0 to 45) and fine code F (0 to 189). Stage k (0, 1, 2) receives floor((C + k) / 3) and floor((F + k) / 3), so every step of C or F moves exactly one stage's bank by one unit. A higher code adds capacitance and lowers the frequency. Coarse units are identical cells, so every C step adds the same capacitance. Fine units are weighted by fin count.

Once injection is on, a bang-bang sampler compares the ring's stage-0 crossing with the centre of the injection pulse, and the logic steps F slowly to track temperature. The injection can lock on either crossing of stage 0, half a ring cycle apart, so a second sampler on stage 2 reports which one holds, and the logic takes bb_early XOR bb_pol as the sign. A 1 means the ring runs fast and F is raised.

## 2 Blocks

Every analog block is a subcircuit in circuits/, one block a file. The table lists the leaf blocks and their ports.

| Block       | Ports                                                  | Function |
|-------------|--------------------------------------------------------|----------|
| ref_buf     | ref_in refclk refclk_b vdd vss                          | squares the reference for the logic, pulse generator and detector |
| pulse_gen   | refclk inj_en inj_p inj_n bb_clk vdd vss                | fixed-width injection pulse, its complement, and bb_clk about 40 ps (tt) ahead of the pulse centre |
| inj_switch  | inj_p inj_n outp outn vss                               | NMOS across stage 0 with half-size dummies |
| ring_stage  | inp inn outp outn vring vss                             | two inverters and a cross-coupled latch |
| cap_coarse  | node c3 c2 c1 c0 vdd vss                                | coarse bank of identical varactor units |
| cap_fine    | node f5 f4 f3 f2 f1 f0 vdd vss                          | binary fine bank |
| div2_tspc   | in out vdd vss                                          | TSPC divide-by-two of a ring node |
| div_counter | clk m3 m2 m1 m0 rst_n div_i div_q vdd vss               | loadable counter dividing by M = N / 2, with a quadrature output |
| fd_rot      | refclk div_i div_q fd_up fd_beat vdd vss                | quadrature-sampling rotational frequency detector |
| bb_sampler  | bb_clk ring0_p ring0_n ring2_p ring2_n trim6..trim0 bb_early bb_pol vdd vss | sense-amplifier flip-flops on stages 0 and 2, the stage 0 instant set by a 7-bit trim (code 64 nominal, 0.39 to 0.43 ps a code), the stage 2 instant fixed near the middle between stage 2's crossings |
| out_buf     | ring_in refclk sel_ring en park clk_out ref_selected vdd vss | glitch-free ring and reference switch, tapered driver into the spine |
| bias_pd     | pd bias1 bias0 vring vdd vss                            | starving header, 2-bit bias band and power-down |

Every code and bias line is driven by a kit INVx2_ASAP7_75t_R with no decoupling, and the ring comes within one fine step of its new frequency about 1.2 ns after a code step of a ratio change. The varactors' channel charge shifts the ring by a fixed 0.2 to 1.0% at each code, which calibration absorbs. The samplers track the ring through the whole reference cycle and hold it only for a short window after the bb_clk edge, so the ring's load does not follow the reference level.

The parents ring_osc (three stages with their six coarse and six fine banks) and tileclock_analog (every block joined) are included by the testbenches. Every local net carries 0.15 fF of wire capacitance (parameter cwire), doubled in the wire study. clk_out drives the clock spine, a π load of 30 fF, 50 Ω and 70 fF, at which every figure is taken. Mismatch is a threshold offset (delvtrand) with σ = 30 mV for one fin at 20 nm, scaled by 1/sqrt(nfin m L / 20 nm), over five fixed seeds.

## 3 Start-up and band selection

Each ratio has its own bias band, chosen at calibration with injection off and stored in the code table with its C and F. The header of bias_pd has a main segment and three more segments, and a higher band switches segments off and runs slower. Adjacent bands lie 15 to 23% apart. A ratio change loads band, C and F together.

At a fixed code the ring's frequency falls by 1.19 to 1.28 from -20 to 110 °C, and a tile calibrates at whatever temperature it starts, so the band of a ratio must hold its target over the whole ramp from either end. The tile does not know its temperature. At calibration the logic counts the frequency of every band at both ends of its range, the top at C = 0, F = 0 and the bottom at C = 45, F = 189, and bounds where those ends can move over the ramp:

    hot top     >= max(measured top / TOP_DROP, TOP_SLOW_HOT[band])
    cold bottom <= min(measured bottom x BOTTOM_RISE, BOTTOM_FAST_COLD[band])

A band serves the target f if f + m lies at or below the hot top and f - m at or above the cold bottom, and if the top and bottom measured now lie more than one count (7.8125 MHz) beyond f. The margin m is 8 fine steps plus half the lock range, with the fine step taken as FINE_STEP_6G x (f / 6 GHz)^2. Among the bands that serve, the one with the largest min(hot top - (f + m), (f - m) - cold bottom) is taken, both spares in counts of the frequency count, and a tie goes to the faster band. Where two bands serve with room to spare, this rule and a balance of log margins can rank them the other way (band 2 against band 1 for 6.0 GHz at ff_cold). The logic keeps the spares in counts, because it needs no multiplier for them and because band 2 holds the N = 24 entry within 6 MHz after the 1 ms ramp at ff_cold, where band 1 left it 17 MHz off (doc/notes/band_rule_margin.md). If no band serves a ratio, calibration fails and reports it. A count at the middle code would mislead, because the middle code sits 7 to 18% below the log centre of a band.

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

With these constants 6.0 GHz needs a hot top of at least 6.036 GHz and 3.0 GHz a cold bottom of at most 2.976 GHz. The oscillator, ring, loop and model benches apply the same rule (lib/tcl/bandrule.tcl) to the band ends it measures at the corner's temperature, sweeps the bands chosen for 3.0 and 6.0 GHz, and judges fmin in the band for 3.0 GHz, fmax in the band for 6.0 GHz and the coarse overlap in both.

The register that drives the banks and the divider modulus is placed beside the pulse generator and clocked from its edge, to be matched to the injection within 20 ps at every corner, so a ratio change starts within 0.06 ring cycle of the injection. The logic's calibration applies the rule in counts (section 5).

## 4 Tracking

The bang-bang sampler cannot judge the ring while the pulse shorts stage 0, because the shorted stage follows its input and reads "fast" at zero frequency offset. The tracking filter (rtl/bb_track.sv) therefore drops the injection on one reference cycle in 16 (inj_en low, launched on the falling refclk edge so that a pulse is never cut) and takes its decision only from the sampler result of that cycle, when the timing sampler takes the undisturbed ring at its trimmed instant and the polarity sampler at its own fixed one. bb_early and bb_pol pass through two-flop synchronisers, and each decision adds +1 or -1 to an accumulator. F steps by one when the accumulator reaches 4, so one step takes at least 64 reference cycles and the loop bandwidth is about 0.8 MHz. At either end of F the tracker rolls the coarse code over by one and moves F by the learned coarse equivalent (section 7).

The table lists the tracking parameters.

| Parameter   | Value | Reason |
|-------------|-------|--------|
| DROP_PERIOD | 16    | a dropped cycle lets the ring run 2N cycles unpulled, about 2.7 ps of drift at 6 GHz, against about 18 ps of correction per pulse |
| THRESHOLD   | 4     | 16 x 4 = 64 reference cycles per step, bandwidth about 0.8 MHz |
| FINE_RESET  | 95    | middle of the fine range, or PRESET_FINE (section 5.1) |
| COARSE_RESET| 23    | middle of the coarse range, or PRESET_COARSE (section 5.1) |

The timing sampler decides before or after the lock point by its own offset, and the comparator's part of it changes sign with the direction of the stage-0 crossing, so each lock point needs its own correction. The tracker drives the sampler's trim port (trim, TRIM_BITS wide, unsigned) with the stored trim of the active ratio and of the lock point that bb_pol reports after its synchroniser, and switches it when bb_pol changes. The trims are set by the centring of section 5 and read in TABLE_TRIM. The trim is 7 bits wide, with the nominal code 64 and 0.39 to 0.43 ps a code over the corners (section 9.2), so it reaches about 25 to 28 ps either side of the untrimmed null. That covers the spread of the null over mismatch seeds (about 9 ps) and the centring offset of the slow corner's lopsided pull (12.5 ps at N = 12), which a 6-bit trim of the same step did not (note "Sampler trim near the end of its span at ss_hot"). The logic makes no assumption about the direction in which a higher code moves the null.

During calibration the rows already stored follow temperature while later rows calibrate, through the shadow update of section 7. The tracker's steps in the dwells are not used, because a dwell ends on the sampler's null, which can lie two codes from the middle of the lock range, and the centring moves F on purpose. Temperature is taken from the centring instead. Each check of the first edge (section 5) gives the middle of the lock range at that time, the middle just found plus the edge's shift when that exceeds one code. The first check of a ratio sets its reference, and each later one passes its move from the last to the shadow update as one whole step count, with the ratio being centred as source and the stored rows as targets. The stored code is the middle at the last check. From a row's store to the first check of the next row (search, relock, dwell and the first round of centring) no lock range is measured, so the stored row stays the source, moves itself with the others, and steps at the rate that its own checks measured, spread evenly over the cycles. The next row takes over as source once the update has passed every step on, and calibration ends once the last row's move has reached every row. At constant temperature a centring restarts no round, so nothing moves.

The table lists the registers that this adds beside the code table, each an adder or a counter, so the arithmetic stays serial.

| Register | Bits | Meaning |
|----------|------|---------|
| reference | 14 | C and F of the last middle of the ratio being centred |
| rate_sum | 10 | fine steps moved since the first check |
| rate_timer, rate_cycles | 16 + 16 | cycles since the first check, and at the store |
| rate_count | 17 | accumulator that spreads rate_steps over rate_cycles |
| held | 9 | moves measured before the source has handed over |
| calibrated | 7 | rows that the update may move |

## 5 Start-up sequence

The logic (rtl/tileclock_logic.sv) is clocked by refclk and reset asynchronously by rst_n, which every part releases through a two-flop synchroniser. After release with CTRL.enable set, the sequencer calibrates the code table for all seven ratios with injection off and the tile on the reference, then loads the entry of the ratio on pm_ratio, locks and only then moves the tile to the ring. Every frequency is measured by a Gray-coded counter clocked by div_i, read through a two-flop synchroniser on both refclk edges. A count window uses div_m = 12 and 768 reference cycles, so one count is 7.8125 MHz of ring frequency and the target of ratio N is exactly 32 N counts. A band's bottom is counted over four windows, because its count (215 to 570) sets the band's slope for the shadow update and one count there moves the slope by up to 0.8%, which the update carries into every stored entry over a ramp (note "Table residual after a full ramp"). Each window starts 10 cycles after its code is set, which covers the 5 ns code settling, the divider's modulus change and the synchroniser.

The steps below run in order. Their times are in reference cycles of 4 ns.

| Step | Action | Cycles |
|------|--------|--------|
| Wake | ring powered and the switch released to the reference, with park asserted if ref_selected is not back within 12 cycles, because the ring has then stopped | 16 or more |
| Band ends | count at C = 0, F = 0 (top, one window) and C = 45, F = 189 (bottom, four windows) in each of the four bias bands | 4 x 779 + 4 x 3,083 |
| Slopes and class | per band slope (top - bottom) / (top x bottom), process class from band 2's top over bottom | about 80 |
| Band choice | bounds rule for each ratio and band | 28 |
| Code search | per entry, chord of 1/f between the nearest fast and slow points so far, until the count is within one of 32 N | about 810 per probe, at most 8 probes |
| Offset check | per entry, sampler rotation with injection off, F corrected once | at most 40 |
| Lock | injection on, lock window | 16 or more |
| Dwell | per entry, tracking until F has stepped both ways | 256 to 2048 |
| Equivalent | on the first entry with room, one coarse step with F moved back by the equivalent, then a second dwell | 256 to 2048 |
| Centring | per entry, both edges of the lock range, the middle code and a trim at each lock point | about 2,100 to 3,200 |
| Load | entry of pm_ratio loaded at an injection edge, relock, then sel_ring = 1 | about 17 |

The band rule is that of section 3, held in counts, and a band must also reach 32 N counts at the present temperature.

The rotational detector aliases at whole multiples of the reference, so it takes no part in the search and is read only by the lock detector, once the count is within one of the target. The code search reads x = 112 C + F off the straight line of 1/f through the bracketing points, starting with the band ends, and replaces the end on the same side as each new count. The code is taken with F near the middle of its range. The offset check and the lock window are those of a ratio change (section 7). The dwell ends once the tracker has stepped both up and down after at least 256 cycles, so the centring starts from a code inside the lock range. The learned coarse equivalent is the distance in F between the two converged codes. It is accepted between 96 and 127 steps, and otherwise the reset value of 112 stays.

Calibration of each ratio ends by centring the ring on its lock range, with injection on every edge and the tracker stopped. F is stepped up from the dwell's code, one code every 8 cycles, until the ring leaves its lock point (a change of bb_pol, or a slip of the lock detector), and returned to that code, which relocks. The same is done downwards. Each edge is then approached again, passing to 3 codes inside the first edge found and dwelling 32 cycles a code from there, because a code just past an edge takes tens of cycles to slip. The middle of the two edges found this way is taken. A middle that falls between two codes is stored as the faster code, because the slow edge is seen later than the fast one: bb_pol's flips lie beside the pull's unstable points (section 9.1), so at either edge bb_pol changes only once the ring nears the unstable point, and past the slow edge the ring takes longer to get there. In the model at ss_hot the scans found the slow edge 1.0 to 2.0 codes past the lock range's edge and the fast edge 0.2 to 1.4 codes past it (note "Centring after the polarity sampler's own clock"). At the middle code the tracker drops one pulse in 16 without stepping F, and the trim is searched for the code at which the dropped-pulse decision changes sign: both end codes are judged first, and they must disagree, then the span is halved seven times, with 4 decisions a code. When the middle falls between two codes, both are searched and the rounded mean is taken. The ring is then moved to the other lock point by a gap in injection. F is set to the slow edge found by the scans, where the free ring falls behind the reference by the advancing peak of the pull (P_a, about 0.1 cycle a reference cycle), and injection stops for 4 edges, so the ring falls back 5 P_a, about half a cycle, before the next pulse. F returns to the middle on that pulse, and the ring is pulled onto the other lock point from inside its basin, where the search runs again once the lock window has passed and bb_pol has changed. The landing needs to fall only within a quarter cycle of the other lock point, and 5 P_a lies within 0.07 cycle of half a cycle for every pull fitted so far (P_a 0.094 to 0.107 in section 9). The slow edge is used because P_a varies less between corners than the delaying peak (0.112 to 0.166). A hop that leaves the ring on the lock point it started from is repeated with a gap one edge shorter, then one longer. Last, the first edge is approached again. If it moved by more than one code, temperature moved during the centring, and the centring starts again about the middle just found, at most four times, after which the last result is kept. Band, C, F and the two trims are stored in the ratio's entry. A dwell's code near either end of F is first moved one coarse step over, and a scan past either end of F rolls C by one with the learned equivalent.

The offsets from the dwell's code are held in 9 bits, the edges and middle by addition and shift, and the trim search by comparison, so the centring adds no multiplier. Each row starts its calibration with the trims of the row before, because the null moves little with the ratio.

Calibration fails, with cal_fail = 1 and cal_done = 1, when any ratio has no serving band (a dead ring counts zero at every band end), when a code search needs more than 8 probes, when a lock fails after three offset checks, when a trim search finds both end codes deciding alike (the null lies outside the trim's span), or when a scan would need a second coarse roll. A ratio also fails calibration once it has lost lock ROUND_LIMIT = 4 times in its dwells, its centring's returns, its hops (4 hops that do not reach the other lock point count as one loss) or its trim searches, each loss running the offset check and the lock window before the dwell starts again. The dead-ring case ends after about 15,500 cycles (62 µs). In the logic testbench (benches/logic, real-number model of the first ring's schematic fits, nulls of -11, 0 and +5 ps at one lock point, bb_pol's flips fitted at each corner) a whole calibration took 39,461 to 47,815 cycles (158 to 191 µs) at the typical, slow-hot and fast-cold fits from either code end. The centring takes about 2,100 to 3,200 cycles (8 to 13 µs) a ratio, and the bottoms' longer windows 9,216 cycles in all. Every stored entry lay within 0.75 MHz of its lock range's centre, and every trimmed null within 1.0 ps of its lock point (`signoff sim logic`, 2026-12-22, real-number model). Under the 1 ms temperature ramp from -20 °C the calibration restarted its centrings 28 times and took 108,354 cycles (433 µs). At cal_done every entry lay within 12.1 MHz of its target at the temperature reached (36.3 °C), and every ratio then relocked without the offset check, within 88 ns (the same run). This misses the table residual of 10 MHz.

### 5.1 Preset start

For bring-up, and in the transistor loop testbench, the logic can start from one known entry without calibrating. The parameters of tileclock_logic below select it. With PRESET_LOCK at its default of 0 they have no effect.

| Parameter | Default | Meaning |
|-----------|---------|---------|
| PRESET_LOCK | 0 | 1 starts from the preset entry at reset release |
| PRESET_RATIO | 6 | ratio index of the preset entry (N = 12 + 2 x index) |
| PRESET_BAND | 0 | bias band of the preset entry |
| PRESET_COARSE | 23 | C of the preset entry, also the tracker's reset code |
| PRESET_FINE | 95 | F of the preset entry, also the tracker's reset code |
| PRESET_TRIM_ZERO | 64 | trim of the preset entry for the lock point where bb_pol reads 0 |
| PRESET_TRIM_ONE | 64 | trim of the preset entry for the lock point where bb_pol reads 1 |

With PRESET_LOCK = 1, reset holds the bank codes, the bias band and div_m = N / 2 at the preset entry and holds inj_en at 1, so the ring is injected at the preset codes from the first reference edge. The table row of PRESET_RATIO, with its two trims, and RATIO hold the preset. The trim output holds the middle code in reset and, after release, the preset trim of the lock point that the synchronised bb_pol names. At release the sequencer enters the lock window of section 7 directly, without the code settling, because the codes have not moved. locked and sel_ring rise once the window has held, and tracking starts with them. In the logic testbench (case preset_lock, typical fit, band 0, C = 16, F = 41 at N = 24) locked rose on the 15th reference edge after release.

cal_done stays 0 on this path, so every request is refused until a calibration has run, and the band slopes that the offset check needs are not measured. A lock window that fails, or a loss of lock, therefore starts the whole calibration of this section instead of the offset check, and CMD.recalibrate starts it at any time. After that calibration the tile works as after an ordinary start.

## 6 Modes

STATUS.mode reports the sequencer's mode. The table lists each mode with its entry, its exit and the outputs it holds.

| Mode | Value | Entered | Left | pd | park | inj_en | sel_ring | locked |
|------|-------|---------|------|----|------|--------|----------|--------|
| off | 0 | CTRL.enable cleared, after the park sequence | CTRL.enable set, to calibrate | 1 | 1 | 0 | 0 | 0 |
| calibrate | 1 | reset release, CMD.recalibrate, enable set, a failed or lost lock of the preset start | end of calibration, or failed | 0 | 0 unless the ring is stopped at wake | 0, 1 while locking an entry | 0 | 0 |
| retune | 2 | accepted ratio request, loss of lock, reset with the preset start | lock, or failed | 0 | 0 | 0 during code settling and offset checks | unchanged, 0 if a code search is needed | 0 |
| locked | 3 | lock detected outside calibration | request, loss of lock, recalibrate, power-down | 0 | 0 | 1, dropped 1 edge in 16 | 1 | 1 |
| bypass | 4 | locked with CTRL.bypass set | CTRL.bypass cleared, or as locked | 0 | 0 | 1, dropped 1 edge in 16 | 0 | 1 |
| failed | 5 | failed calibration or code search | CMD.recalibrate, power-down, reset | 1 | 1 | 0 | 0 | 0 |

In every mode out_en is 1, so the switch always drives the tile, from the reference whenever sel_ring is 0. In reset pd, park, inj_en, sel_ring, locked, cal_done, cal_fail and req_refused are 0 and out_en is 1, except that the preset start (section 5.1) holds inj_en at 1.

Power-down first clears sel_ring and waits for ref_selected, then sets inj_en = 0, park = 1 and pd = 1 together. If ref_selected does not return within 64 cycles the ring is taken as stopped and the same outputs are set, because only park can then release the switch. Power-down clears locked and cal_done and keeps cal_fail. Setting CTRL.enable again powers the ring up and recalibrates.

CMD.recalibrate is taken in any mode but off. The tile is moved back to the reference first, then cal_done and cal_fail are cleared and calibration starts again.

A loss of lock in locked or bypass clears locked and runs the offset check (section 7) without a calibration. Within 8 cycles of locked rising, a loss without a slip returns to the lock window with injection on instead, and the window counts on from the loss without restarting the detector, because a ring that arrived next to the pull's unstable point can pass the window while it still crawls towards its lock point, and the offset check would stop injection just as it locks (doc/notes/model_relock_crawl.md). If three offset checks in a row do not lock, the tile is moved to the reference and the entry is searched again by count, as at calibration but over windows of 384 cycles, because the offset check that follows resolves 42 MHz. Such a search starts again from the band ends after three probes, or after a count outside its bracket, because a disturbance that ends during the search leaves its earlier points stale. Only eight searches without a result end in failed.

## 7 Ratio change and lock detection

A request comes from pm_req with pm_ratio, sampled on a rising refclk edge, or from an APB write to RATIO. If both arrive in the same cycle, pm_req is taken and the write is dropped. A request is accepted when its index is 6 or less, calibration has finished without failure and CTRL.enable is set. Any other request sets req_refused and changes nothing else. req_refused is cleared by the next accepted request or by CMD.clear_refused.

An accepted request clears locked and loads the entry (band, C and F, with div_m = N / 2) on the next rising edge. The bank codes, bias and div_m leave their flops one edge later, on the same edge. Injection is held off on the three edges that follow the request, and resumes on the first edge at least 5 ns after the codes move, 8 ns after them. The lock detector is restarted until four edges after injection resumes, to clear the synchroniser of the edges without pulses, and locked rises once the window below has held for 8 consecutive cycles. Without a slip, locked rises 16 to 23 cycles after the request edge (64 to 92 ns in the logic testbench, over all 42 ratio pairs at every arrival phase and after the temperature ramp below).

Lock holds on a cycle when all three conditions below are met over the last 8 reference cycles.

| Condition | Rule |
|-----------|------|
| Count | the Gray count of one capture edge moved by exactly one on each of the 8 cycles, which holds in lock for the capture farther from div_i's edge while the nearer one can read 0 and 2 in turn |
| Lock point | bb_pol, through its synchroniser, did not change, where the first two pulses after injection resumes count as unchanged |
| Rotation | fd_beat, through its synchroniser, changed at most once, since an ordered rotation changes it at every half turn and a quadrant edge of the divided clock sitting on the sampling edge in true lock can set it once |

bb_pol is not judged until the third pulse after injection resumes. A ring that arrives between stage 2's crossing and the unstable point reads the other lock point's bb_pol until the pull has moved it past stage 2's crossing, and this takes the first pulse or two. During the lock window a slip is two or more changes of bb_pol from the third pulse on, or a miss on both count captures. One change with an exact count is taken as the pull-in settling on the other lock point, and restarts only the lock point's run, and fd_beat takes no part in it. In the logic testbench, arrivals at 0.76 to 0.82 of a ring cycle from either lock point relocked in 64 to 80 ns with one change of bb_pol and no offset check (case relock_unstable_arrival). A slip, or no lock within 40 cycles, starts the offset check. Injection is turned off, and after 3 cycles the sectors of (bb_early, bb_pol) are followed for at most 24 edges or 4 sector changes. The order 10, 11, 01, 00 means the ring is fast. The phase moves by half a ring cycle over any two successive sectors, so the time between the first change and the last even-numbered change gives the offset. It is converted to fine steps with the band's measured slope and applied to F once (rolling C if F would leave 0 to 189), and the entry is loaded again as for a request. STATUS bit 8 records that the check ran since the last request.

In locked and bypass the tracker of section 4 runs with coarse rollover. A step past F = 189 sets C to C + 1 and F to 190 minus the coarse equivalent, and a step below F = 0 sets C to C - 1 and F to the equivalent minus 1, in the same register update. After each rollover the net walk of F over the next 1,024 cycles, less the walk of the 1,024 cycles before it, is the equivalent's error, and half of it is applied. A second rollover inside the interval abandons the estimate.

The active table entry follows the tracker. Each other entry moves by the active entry's net tracking steps times

  g = (s_a N_a L_e) / (s_e N_e L_a) x exp((G_a - G_e) p),

where s is the slope of the entry's band as counted at calibration, N its ratio, L the natural logarithm of its code's temperature factor from -20 to 110 °C, interpolated in x = 112 C + F between x = 0, 1024, 2048, 3072, 4096 and 5120 (the last segment runs on to 5229), and G the natural logarithm of the growth of its band's slope from -20 to 110 °C (1.20 to 1.36). The last factor is needed because the slopes grow by different factors per band as the ring warms. p is the temperature progress since calibration, 0 there and 1 after a full ramp up, and moves at each step of the active entry by its relative frequency step over its own L. The exponential is evaluated to its square term. The factors L and G are kept per band for each process class, and the class is chosen at calibration from band 2's counted top over bottom (slow below 2.55, fast from 3.0). Stored F carries 8 fractional bits. A stored entry that leaves 0 to 189 rolls C with the equivalent, and one that would leave C = 0 to 45 is clamped and sets STATUS bit 9. Steps taken after a load until the tracker first turns back are the entry's own residual, not temperature, and are not passed on. In the logic testbench at the typical fit, after a ramp from -20 to 110 °C in 1 ms at N = 12, every other entry was within 6.9 MHz of its target (N = 24 within 4.4 MHz), and every ratio then relocked without the offset check. One-off runs of the same case at the slow and fast fits, and from 110 to -20 °C at all three fits, left every entry within 8.5 MHz.

## 8 Register map

The registers are 16 bits wide at word addresses given by paddr. pready is always 1, and read data and pslverr are registered in the setup phase. pslverr is set for an unmapped address and for a write to a read-only register, and such an access changes nothing. The table lists every register.

| Address | Name | Access | Reset | Fields |
|---------|------|--------|-------|--------|
| 0x00 | CTRL | rw | 0x0005 | [0] enable, [1] bypass, [2] track_en, [3] search_top (1 measures each band's bottom before its top) |
| 0x01 | CMD | wo, reads 0 | 0x0000 | [0] recalibrate, [1] clear_refused, each acting when written as 1 |
| 0x02 | STATUS | ro | 0x0001 | [2:0] mode, [3] locked, [4] cal_done, [5] cal_fail, [6] req_refused, [7] ref_selected, [8] offset check ran since the last request, [9] a table entry clamped |
| 0x03 | RATIO | rw | 0x0000 | [2:0] active ratio index, and a write is a ratio request |
| 0x04 | ACTIVE | ro | 0x0000 | [7:0] F, [13:8] C, [15:14] band of the active entry |
| 0x05 | TABLE_INDEX | rw | 0x0000 | [2:0] entry shown in TABLE_ENTRY, with [1:0] also selecting the band shown in BAND_TOP and BAND_BOTTOM |
| 0x06 | TABLE_ENTRY | ro | 0x0000 | packed as ACTIVE, 0 for index 7 |
| 0x07 | COARSE_EQUIV | ro | 0x0700 | [10:0] fine steps per coarse step, 4 fractional bits (112.0 at reset) |
| 0x08 | TEMP_SET | ro | 0x0001 | [1:0] temperature-factor class, 0 slow, 1 typical, 2 fast |
| 0x09 | BAND_TOP | ro | 0x0000 | [11:0] count of the selected band at C = 0, F = 0 |
| 0x0A | BAND_BOTTOM | ro | 0x0000 | [11:0] count of the selected band at C = 45, F = 189 |
| 0x0B | DETECTORS | ro | 0x0000 | [0] bb_pol, [1] bb_early, [2] fd_beat, [3] fd_up, each after its synchroniser |
| 0x0C | TABLE_TRIM | ro | 0x4040 | [7:0] trim at the lock point with bb_pol = 0, [15:8] at bb_pol = 1, of the entry selected by TABLE_INDEX, 0 for index 7 |
| 0x0D | TRIM | ro | 0x0040 | [7:0] trim driven on the trim port now |

STATUS reads mode 1 from the first cycle after reset, because calibration starts at release. With the preset start (section 5.1) STATUS resets to 0x0002 (mode 2, retune), RATIO to PRESET_RATIO, and ACTIVE and the preset's TABLE_ENTRY to the preset entry. The preset start adds no register bit. A write of reserved CTRL bits is ignored, and they read 0. The trim fields are TRIM_BITS wide (7 by default, at most 8), and reset to the middle code 2^(TRIM_BITS - 1), except the preset entry's, which reset to PRESET_TRIM_ZERO and PRESET_TRIM_ONE.

## 9 Phase-domain model

The model bench (benches/model.tcl) runs the loop in ngspice with the ring as a Verilog-A phase model (model/ring_phase.va, compiled by OpenVAF with `make model`) and the whole logic of rtl/ in d_cosim, built as a Verilator library because Icarus through d_cosim costs three times as much per cycle. The logic's top (benches/model/model_logic.sv) sums the three stages' codes into C and F and holds the rotational detector and the output switch as the logic sees them. Before it runs the loop, the bench measures the blocks it fits on transistors at the corner's process, supply and passive scales, so every parameter of a run comes from the same run. The loop bench (the same script, `tclsh benches/model.tcl loop`) runs the whole transistor deck with the logic in d_cosim from preset codes and a phase error, and the model from the same start, and compares their settling.

### 9.1 Equations

The ring's phase θ is counted in ring cycles. Its free-running frequency is

    1/f(b, C, F, T) = bilinear in u = C/45 and v = F/189 over the four code corners,
                      plus a bow along C through the middle code (C 23, F 95),
    ln f            = piecewise linear in T through -20, 45 and 110 °C,

with one set of five frequencies per band and temperature. The codes reach the ring through a first-order lag, dc/dt = (c_code - c)/τ, and the temperature arrives as a node voltage so that a ramp can run. Between reference edges

    dθ/dt = f(b, C_lag, F_lag, T) (1 + s/2)   while the reference is high,
    dθ/dt = f(b, C_lag, F_lag, T) (1 - s/2)   while it is low,

with s the measured period split. On each rising reference edge with inj_en high the phase jumps by the pull

    θ ← θ + g(e),   e = θ_edge - φ_lock wrapped to [-1/4, 1/4) (lock points half a cycle apart),
    g(e) = -sign(e) min(S |e|, P_side, K (1/4 - |e|)),
    P_side = P_a (the largest advance) for e < 0, P_d (the largest delay) for e > 0,

with S the slope at lock, the two peaks and the fall K into the unstable zero fitted separately. The pull is flat at its peak between the slope and the fall, as the one-pulse response is: a triangle from the peak to the unstable zero read the pull 40% low a sixth of a cycle from lock (doc/notes/loop_pull_shape.md). Everything the logic reads comes from θ: div_i toggles every M = N/2 ring cycles, and fd_i and fd_q are the divided quadrature levels on the edge. The timing sampler (stage 0, read as bb_early on a dropped edge) decides on the phase against the lock points moved by the sampler's null and the trim,

    stage 0 high while (θ_edge - φ_lock - f s_k) mod 1 lies in [1/2, 1),
    s_k = z_k(N) + σ (t - t_0) Δ,   z_k(N) = z_k,12 + (N - 12)/12 (z_k,24 - z_k,12),

so its level changes sign at φ_lock + f s_a and at φ_lock + 1/2 + f s_b, in opposite senses, which is why the logic multiplies it by bb_pol. Here k is the lock point nearer θ_edge (a at φ_lock, b half a cycle on), z_k the untrimmed null of that point in seconds (negative when the sampler decides before it), t the logic's trim code, t_0 its nominal code, Δ the step and σ = +1 when a higher code moves the null later. The model takes the null linear in N between the two ratios, which is linear in the ring frequency at lock, and the bench sets both ends to its fit at N = 24 (section 9.2). bb_pol is stage 2's sign at the instant of its own sampler, which the trim moves as well, whichever lock point the ring is nearer:

    bb_pol high while (θ_edge - u(t)) mod 1 < (w(t) - u(t)) mod 1,
    u(t) = u_0 + μ_u f (t - t_0),   w(t) = w_0 + μ_w f (t - t_0),

with u and w the ring phases at the pulse centre where bb_pol turns 1 and 0 (cycles from the stage-0 crossing, as φ_lock), u_0 and w_0 their values at t_0, and μ_u and μ_w the time by which each moves later a code. With u_0 = 1/3, w_0 = 5/6 and no movement, bb_pol follows stage 2's crossings alone. A ring that arrives between a flip and the unstable point reads the other point's bb_pol until the pull moves it across, and a trim code that carries a flip past the lock point the ring holds changes bb_pol there, which the logic counts as a lost lock point. The ring's jitter enters as one kick on each reference edge,

    θ ← θ + σ_c f sqrt(f / f_ref) w_j,

with σ_c the jitter per ring cycle and w_j a unit normal for edge j, so the phase walks as a free ring's would over the f / f_ref cycles of one reference period. Slips are counted from θ - N θ_ref at every reference edge. The logic testbench's real-number model (benches/logic/ring_model.sv) follows the same equations with three codes a band and one peak for both sides, whose fall meets the peak where the slope does (a triangle), and its tables, lag, split, slope and peak are this bench's tt fits from runs before the pull took its flat top (scripts/ring_tables.tcl prints the tables). Its sampler takes bb_pol's flips and their movement for each fit from benches/logic/ring_fit.sv, which holds this bench's fits at tt, ss_hot and ff_cold (section 9.2).

### 9.2 Fitted and stated parameters

The bench fits the frequencies from one free-running transient per band and temperature with the five codes stepped inside it (fits::freq_points), the lag from one code step of a 3.0 to 6.0 GHz ratio change through the kit INVx2 drivers (fits::code_lag), the split from the ring with the reference running and injection off (fits::period_split), S, P_a, P_d, K and φ_lock from the one-pulse phase response at the 6.0 GHz codes (onepulse::sweep, 32 pulses across a ring cycle), and z_a, z_b and Δ, with bb_pol's flips at codes 0, 64 and 127, from a trim scan of the samplers and pulse_gen alone that replays a free ring cycle of that sweep (trimscan::nulls). S is the least-squares slope of the response points within 0.05 cycle of a lock point, K the same at the unstable zeros (or, with fewer than three points there, the secant of the narrowest pair around one), P_a the largest advance and P_d the largest delay. P, their mean, sets the model's lock range 2 P f_ref. The table lists the fits at each corner in the CI run of 2026-12-21 (schematic).

| Parameter | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| pull slope at lock S | 0.887 | 0.881 | 0.897 |
| largest advance P_a / delay P_d (ring cycles) | 0.107 / 0.118 | 0.100 / 0.166 | 0.100 / 0.112 |
| fall into the unstable zero K | 2.52 | 3.49 | 2.32 |
| lock range 2 P f_ref, P the mean peak (MHz) | 56.2 | 66.6 | 52.9 |
| lock phase φ_lock (ring cycles from the stage-0 crossing) | 0.467 | 0.447 | 0.471 |
| code lag τ (ps) | 92.8 | 92.5 | 97.3 |
| period split s (%) | 0.0118 | 0.0303 | 0.0056 |
| band 0 top / bottom at -20 °C (GHz) | 9.790 / 4.107 | 7.498 / 3.604 | 12.471 / 4.427 |
| band 0 top / bottom at 45 °C (GHz) | 8.868 / 3.597 | 6.780 / 3.142 | 11.330 / 3.907 |
| band 0 top / bottom at 110 °C (GHz) | 8.223 / 3.230 | 6.303 / 2.819 | 10.495 / 3.520 |
| band 3 top / bottom at -20 °C (GHz) | 6.720 / 2.355 | 4.976 / 2.048 | 8.892 / 2.560 |
| band 3 top / bottom at 45 °C (GHz) | 6.071 / 2.099 | 4.502 / 1.811 | 8.038 / 2.303 |
| band 3 top / bottom at 110 °C (GHz) | 5.643 / 1.944 | 4.209 / 1.677 | 7.449 / 2.137 |

The bench prints bands 0 and 3 only; scripts/ring_tables.tcl holds every band and code of the same fits, from runs of the fits before the CI run. The lag is the fit to the step up from 3.0 to 6.0 GHz; the step down fitted 0.13 to 0.18 ns in runs of the fits before the CI run, so the model's code lag is the faster of the two.

The sampler's untrimmed nulls and the trim step are fitted at N = 24, to 0.8 ps and about 0.01 ps a code, and N = 24's nulls stand for N = 12 as well. The ring bench's scans read the N = 12 nulls 1.6 to 1.8 ps later than N = 24's at tt and ss_hot and 0.4 to 0.8 ps earlier at ff_cold, which moves the model's stored N = 12 trims by up to 4.5 codes, while its calibration still searches the trim onto the centre of the lock range (doc/notes/model_null_fit.md). Each of bb_pol's flips is the line through its readings at codes 0 and 127, and the reading at code 64 must lie on it within the scan's resolution and 0.1 ps. The up flip is taken after lock point a and the down flip after b, as the scan reads them after the sweep's own lock points, and the bench checks that they give the bb_pol that the sweep's pulses read at both lock points. N = 24's flips stand for N = 12 as well, at the same ring phases and moving by the same time a code. No bench has read them at N = 12. The jitter is stated, not fitted, until the jitter bench gives it per corner. It is the per-cycle figure of a ring oscillator with a figure of merit of -160 dBc/Hz at 1.3 mW and 6.0 GHz (-85.6 dBc/Hz at 1 MHz, 113 fs), rounded down, because less jitter leaves an arrival at the pull's unstable point longer. The table lists the sampler figures of the model bench's runs at each corner with the stage 2 sampler on its own clock (CI run of commit 2aafbff, 2026-12-22, fitted on the schematic). The flips are given in ps after the lock point that each follows, u_0 after a and w_0 after b.

| Parameter | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| null at lock point a / b, N = 12 and 24 (ps) | -1.73 / -1.74 | +9.51 / +9.51 | -5.92 / -5.92 |
| trim step Δ, nominal code t_0, sign σ | 0.390 ps, 64, +1 | 0.398 ps, 64, +1 | 0.432 ps, 64, +1 |
| bb_pol flips u_0 / w_0 at t_0 (ps) | -43.85 / -43.90 | -42.23 / -42.05 | -43.06 / -43.11 |
| flip movement μ_u / μ_w (ps a code) | -0.0014 / -0.0014 | -0.0031 / -0.0031 | -0.0024 / -0.0024 |
| flips read to (ps) | 0.48 | 0.48 | 0.49 |
| jitter σ_c (fs rms a ring cycle, stated) | 100 | 100 | 100 |

The flips lie about a quarter of a ring cycle from each lock point, beside the pull's unstable points, and the trim moves them by less than 0.2 ps over its range. On the sampler as built, whose stage 2 sampler took the trimmed clock, the same bench read them 18.27 and 18.10 ps before the lock points at ss_hot, moving +0.398 ps a code (a working revision whose commit was not kept), so code 127 carried the up flip past lock point a and every calibration failed (doc/notes/model_pol_trim.md).

Lock point a is the pull's stable zero that φ_lock folds onto, φ_lock in [0, 1/2) of a cycle from the stage-0 crossing, and b the other one, about half a cycle on. The jitter sequence comes from Tcl's generator with a fixed seed per run (1 to 6 in the order of the runs' table below), one unit normal a reference cycle by Box-Muller.

### 9.3 Deck

The model computes the reference edges from time, and the deck sets no breakpoint on them. The ring model bounds its step to 0.45 of the reference period and of the divided period, so every half cycle holds a time point and no divided edge is lost. The logic's clock and controls come from XSPICE d_source instances that read their edges from files written with the deck, so they reach the logic at exact times, and every bridge carries one signal. Only the ring's own inputs are bridged, the trim's seven bits among them. The jitter sequence reaches the ring from a file through an XSPICE filesource that holds each value from the falling edge before its reference edge and sets no breakpoint. The logic's top prints locked, cal_done and cal_fail with the clock edge after which they hold, and the bench reads them from the log, because XSPICE evaluates every bridge on every iteration (doc/notes/model_bench_cut.md). Every delay is set in benches/lib/model_deck.tcl. The table lists them.

| Path | Delay | Reason |
|------|-------|--------|
| reference edge to the logic's clock | 20 ps | the logic's edge follows the pull of the same edge |
| logic to the DACs | 1 ps, 10 ps ramp | codes reach the ring 26 ps after the pull, as the bank register beside the pulse generator |
| div_i, from the time point on which it turns | 10 ps | a divided edge moved to the next point crosses at most one of the two capture edges |
| fd_i and fd_q | settled on the last point before the edge | the levels sampled on the edge reach the logic before that edge |
| sampler levels (stage 0, stage 2), from the first point after the edge | 100 ps | the samplers' decisions after bb_clk |
| logic to the trim bits | 1 ps, 10 ps ramp | as the bank codes |
| controls (reset, requests, ratio index, search direction), after the falling edge | 1 ps | |

A slip is counted from the ring phase at each reference edge less N times the edge count (lib/tcl/slips.tcl). The error is rounded to half cycles, because the ring may hold either lock point, and a slip is counted once it has moved a whole cycle from the lock point last counted, so a move to the other lock point and back is no slip. Relock (lib/tcl/relock.tcl) is the time from the request edge to the first edge from which locked stays high up to the next change with no slip and no change of lock point.

### 9.4 Runs and figures

The table lists the bench's runs. Each calibration is given 60,000 reference cycles, and one that ends later than 200 cycles before the first request counts as failed. Each change visits all 42 ordered pairs in one sequence, and the ring's phase is moved by a multiple of 1/24 ring cycle while injection is off, so each pair meets 24 arrival phases across a ring cycle. Eight phases would reach only four distinct arrivals, because phases k and k + 4 meet the same lock geometry at the other lock point.

| Run | Steps | Figures |
|-----|-------|---------|
| start_bottom | calibration at the corner's temperature from C = 0, then every change at arrival phases 0 to 11/24 | cal_errors, relock_ns, centre_error_mhz, trim_margin_codes |
| start_top | the same from C = 45 (CTRL.search_top), phases 12/24 to 23/24 | cal_errors, relock_ns, centre_error_mhz, trim_margin_codes |
| ramp_up_n12, ramp_down_n12 | calibration at -20 (110) °C, 1 ms ramp to 110 (-20) °C at N = 12, then every change at all 24 phases | slips_n12, relock_drift_ns, table_residual_mhz, headroom_steps |
| ramp_up_n24, ramp_down_n24 | calibration and ramp as above at N = 24 | slips_n24, headroom_steps |

An entry counts as a calibration error when the model's own frequency at its codes lies outside N f_ref by more than half the lock range (pull_peak f_ref), and a failed calibration counts seven. A change that does not hold lock by the end of its 48 cycles counts as 192 ns in relock_ns and relock_drift_ns, the least its relock can be, and is also counted in relock_failures or relock_drift_failures; relock_slow and relock_drift_slow count the changes over 100 ns, those among them. A ramp run whose calibration failed is not judged, and its figures are not printed. The headroom is the least distance in fine steps from the target to either end of the band that calibration chose, over -20 to 110 °C, and the residual is the distance of the N = 24 entry from 6.0 GHz at the end of a ramp at N = 12. The centre error is the distance of each calibrated entry's free-running frequency at the corner's temperature from the middle of the model's lock range at its ratio, N f_ref - P_a f_ref to N f_ref + P_d f_ref, the worst over all seven entries and both cold starts (own row centring, 1.3 MHz or less, about 1 ps of sampler null at 6.0 GHz). The trim margin is the least distance of a stored trim from either end of its 0 to 127 range.

The table lists the bench's figures in the CI run of commit 2aafbff, with the centring of section 5 (2026-12-22, model fitted at each corner on the schematic, its sampler nulls, trim step and bb_pol's flips from its own trim scan, stated jitter).

| Figure | Wanted | tt | ss_hot | ff_cold |
|--------|--------|----|--------|---------|
| cal_errors, entries off N f_ref over both code ends | 0 | 0 | 0 | 0 |
| calibration ends (cycle), six runs | 59,800 or less | 44,281 to 47,392 | 46,149 to 50,441 | 42,305 to 47,609 |
| cal_band_n24 | | 0 | 0 | 2 |
| relock_ns, worst of 1,008 changes | 100 or less | 88 | 84 | 64 |
| relock_drift_ns, worst of 2,016 changes | 100 or less | 80 | 76 | 76 |
| changes over 100 ns, relock / after a ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| slips_n12 / slips_n24 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| headroom_steps | 8 or more | 932 | 213 | 671 |
| table_residual_mhz | 10 or less | 5.63 | 10.44 | 7.12 |
| centre_error_mhz, own row | 1.3 or less | 0.52 | 0.98 | 0.53 |
| trim_margin_codes, every run | | 53 | 55 | 34 |
| reference cycles simulated | | 1,505,600 | 1,505,600 | 1,505,600 |
| CPU (s), block fits with the null fit / whole bench | | 794 / 1,366 | 648 / 1,229 | 1,303 / 1,921 |

At 24 arrival phases with the 100 fs jitter, no change took longer than 88 ns. An arrival next to the pull's unstable point crawls for a few edges before the jitter moves it off, and one change of bb_pol during such a pull-in only restarts the window (doc/notes/model_relock_crawl.md). The bench's CPU time is over the 10 minutes of architecture Table 4 (open list, cpu-model).

The table residual misses at ss_hot. The centring stores every entry at the middle of its lock range, which at ss_hot lies 8.6 MHz above N f_ref, so the shadow update keeps only about 1.4 MHz of the 10 MHz there, against the remaining rounding of the counted slopes and the update's rollover and curvature errors of several MHz each (note "Table residual after a full ramp"). Storing the slower code of a middle between two met the row at 9.39 MHz only by leaving entries up to 1.6 MHz slow of the middle, which missed the centring row at ss_hot and ff_cold (note "Centring after the polarity sampler's own clock").

### 9.5 Lock on transistors and agreement with the model

The loop bench makes one whole-deck transient per corner. It measures what it needs at the corner's temperature: the ends of the four bands (fits::freq_points), from which the band rule of section 3 picks the band for 6.0 GHz as calibration does; the codes in that band, moved until the free-running ring with its loads lies within one fine step of 6.0 GHz (loop::refine, two free runs at each corner); and the one-pulse response at those codes (32 pulses), fitted as the model's pull. The whole transistor deck with the logic in d_cosim then starts from the logic's preset codes (section 5.1, loaded through the logic's own reset path) with the first pulse placed 120 degrees of the ring after a rising crossing of the run before it with injection off, which meets an error of about -0.17 ring cycle (benches/lib/closed_run.tcl), and runs 12 reference cycles. The model (model_deck::settle_run) runs from the transistors' error at the first pulse, with the ring at the frequency measured at the codes and the pull fitted there. Settling is the time from the first pulse at which the phase error, read ahead of each pulse and interpolated on a log scale between pulses, enters 1% of a ring cycle and stays there (lib/tcl/settling.tcl), the same for both. Power is the mean of vdd and vdd_out over the whole reference cycles after settling. The period split is left out of the model's run, because it moves every pulse's error alike.

The table lists the loop bench's figures in the CI run of commit 2aafbff (2026-12-22, schematic and model, the stage 2 sampler on its own clock).

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| band by the rule / codes C, F | 0 / 16, 159 | 0 / 1, 104 | 2 / 14, 170 |
| free-running ring at the codes (GHz) | 5.9996 | 5.9991 | 6.0007 |
| pull: slope, advance, delay, fall | 0.882, 0.106, 0.119, 2.54 | 0.875, 0.099, 0.168, 3.96 | 0.900, 0.094, 0.132, 2.59 |
| preset trims | 71 | 56 | 87 |
| error at the first pulse (ring cycles) | -0.1828 | -0.1782 | -0.1859 |
| error after the first pulse, transistors / model | -0.0593 / -0.0784 | -0.0689 / -0.0824 | -0.0748 / -0.0889 |
| locked, slips | 1, 0 | 1, 0 | 1, 0 |
| settle_ns, transistors / model | 7.13 / 7.85 | 7.85 / 8.05 | 7.62 / 7.79 |
| settle_error_pct (limit 20) | 10.0 | 2.6 | 2.3 |
| power_mw over 10 cycles (limit 8 at tt) | 1.34 | 0.92 | 1.42 |
| CPU (s), whole bench / closed loop | 1,483 / 940 | 1,413 / 897 | 1,773 / 990 |
| band that the model bench's calibration picks for N = 24 | 0 | 0 | 2 |

The bench runs the band that the logic's calibration picks at every corner, band 2 at ff_cold (doc/notes/band_rule_margin.md). The model settles later at every corner: the whole deck's first pulse takes back more than the one-pulse response at the same error, by about 16% at tt (doc/notes/loop_pull_shape.md). The logic holds its preset entry through the run and is in its lock window at the last pulse, with runs of 6 or 7 of the 8 good cycles that it needs to declare lock, which falls after the 12 cycles (doc/notes/loop_bench_cost.md).

The figure shows the per-pulse phase error at tt, model beside transistors (doc/plots/lock_transient.png, drawn by `make plots` from the CI run's tt folder).

![Closed loop from a phase error](plots/lock_transient.png)

### 9.6 What the model leaves out

The model is a phase model and leaves these out:
- the ring's amplitude and the shape of the pulse's effect within the cycle that follows it, which the one-pulse response covers only through its net phase shift;
- the position of the unstable zero, which the model puts a quarter cycle from lock on both sides, and any difference between the one-pulse deck's pull and the whole deck's (doc/notes/loop_pull_shape.md);
- the pull's dependence on the ring frequency and code, since one response at the 6.0 GHz codes serves every ratio (the ring bench finds the lock range at 3.0 GHz within 8% of the one at 6.0 GHz);
- the sampler's null over mismatch, and its change with temperature, code and ratio, since one fitted figure a lock point and corner serves, and likewise bb_pol's flips, which move linearly with the code;
- device noise other than the stated white jitter per ring cycle, and mismatch, which belong to the jitter bench and the ring bench's seeds;
- the dropped-pulse sidebands and every spur, which belong to the spur bench;
- any code between the five fitted codes a band other than by the interpolation above, which is where the table residual comes from (doc/notes/table_residual.md).

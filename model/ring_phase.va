// ------------------------------------------------------------------------------
// ring_phase.va    phase-domain ring with code lag, split and gated pull
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Phases are node voltages in ring cycles, codes arrive as DAC levels.
// Integrators and holds carry the tiny charge scale kq so that the step
// control never rejects a point on them, because a rejected point after the
// logic has run stops d_cosim. The code lag runs on the deviation from the
// target and bounds its own step while it glides. The deck must integrate
// in first order (gear, maxord=1), so that a hold keeps exactly the value
// of the point before it opens or closes.
//
// The reference edges are computed from time and set no breakpoint, because
// each breakpoint restarts ngspice's step at a tenth and costs four points.
// The step is bounded to 0.45 of the reference period and of the divided
// period instead, so every half cycle holds a time point, no divided edge is
// lost, and a divided edge moved to the next point can cross only one of the
// two reference edges on which the logic captures its count.
//
// In the low half the hold takes the phase extrapolated to the coming rising
// edge, which is exact while the rate stays constant, so the first point
// after the edge takes the pull at the edge's own phase. The period split
// enters as a closed form in time for the same reason.

module ring_phase(c5, c4, c3, c2, c1, c0, f7, f6, f5, f4, f3, f2, f1, f0,
                  b1, b0, m3, m2, m1, m0, t6, t5, t4, t3, t2, t1, t0, pd, inj, temp, off, noise,
                  th, q1, q2, hold, hold2, dc, df,
                  clk, div_i, fd_i, fd_q, stage0, stage2);

    inout c5, c4, c3, c2, c1, c0, f7, f6, f5, f4, f3, f2, f1, f0;
    inout b1, b0, m3, m2, m1, m0, t6, t5, t4, t3, t2, t1, t0, pd, inj, temp, off, noise;
    inout th, q1, q2, hold, hold2, dc, df;
    inout clk, div_i, fd_i, fd_q, stage0, stage2;
    electrical c5, c4, c3, c2, c1, c0, f7, f6, f5, f4, f3, f2, f1, f0;
    electrical b1, b0, m3, m2, m1, m0, t6, t5, t4, t3, t2, t1, t0, pd, inj, temp, off, noise;
    electrical th, q1, q2, hold, hold2, dc, df;
    electrical clk, div_i, fd_i, fd_q, stage0, stage2;
    electrical gate;

    // ==========================================================================
    // Parameters
    // ==========================================================================

    // free-running frequency per band at three temperatures and five codes,
    // (C, F) = (0, 0) ll, (0, 189) lh, (23, 95) mid, (45, 0) hl, (45, 189) hh
    parameter real freq_b0_cold_ll = 4.0e9, freq_b0_cold_lh = 4.0e9, freq_b0_cold_mid = 4.0e9, freq_b0_cold_hl = 4.0e9, freq_b0_cold_hh = 4.0e9;
    parameter real freq_b0_warm_ll = 4.0e9, freq_b0_warm_lh = 4.0e9, freq_b0_warm_mid = 4.0e9, freq_b0_warm_hl = 4.0e9, freq_b0_warm_hh = 4.0e9;
    parameter real freq_b0_hot_ll = 4.0e9, freq_b0_hot_lh = 4.0e9, freq_b0_hot_mid = 4.0e9, freq_b0_hot_hl = 4.0e9, freq_b0_hot_hh = 4.0e9;
    parameter real freq_b1_cold_ll = 4.0e9, freq_b1_cold_lh = 4.0e9, freq_b1_cold_mid = 4.0e9, freq_b1_cold_hl = 4.0e9, freq_b1_cold_hh = 4.0e9;
    parameter real freq_b1_warm_ll = 4.0e9, freq_b1_warm_lh = 4.0e9, freq_b1_warm_mid = 4.0e9, freq_b1_warm_hl = 4.0e9, freq_b1_warm_hh = 4.0e9;
    parameter real freq_b1_hot_ll = 4.0e9, freq_b1_hot_lh = 4.0e9, freq_b1_hot_mid = 4.0e9, freq_b1_hot_hl = 4.0e9, freq_b1_hot_hh = 4.0e9;
    parameter real freq_b2_cold_ll = 4.0e9, freq_b2_cold_lh = 4.0e9, freq_b2_cold_mid = 4.0e9, freq_b2_cold_hl = 4.0e9, freq_b2_cold_hh = 4.0e9;
    parameter real freq_b2_warm_ll = 4.0e9, freq_b2_warm_lh = 4.0e9, freq_b2_warm_mid = 4.0e9, freq_b2_warm_hl = 4.0e9, freq_b2_warm_hh = 4.0e9;
    parameter real freq_b2_hot_ll = 4.0e9, freq_b2_hot_lh = 4.0e9, freq_b2_hot_mid = 4.0e9, freq_b2_hot_hl = 4.0e9, freq_b2_hot_hh = 4.0e9;
    parameter real freq_b3_cold_ll = 4.0e9, freq_b3_cold_lh = 4.0e9, freq_b3_cold_mid = 4.0e9, freq_b3_cold_hl = 4.0e9, freq_b3_cold_hh = 4.0e9;
    parameter real freq_b3_warm_ll = 4.0e9, freq_b3_warm_lh = 4.0e9, freq_b3_warm_mid = 4.0e9, freq_b3_warm_hl = 4.0e9, freq_b3_warm_hh = 4.0e9;
    parameter real freq_b3_hot_ll = 4.0e9, freq_b3_hot_lh = 4.0e9, freq_b3_hot_mid = 4.0e9, freq_b3_hot_hl = 4.0e9, freq_b3_hot_hh = 4.0e9;
    parameter real temp_cold = -20.0;
    parameter real temp_warm = 45.0;
    parameter real temp_hot  = 110.0;

    // code lag, period split, pull and samplers
    parameter real tau          = 200e-12 from (0:inf);
    parameter real period_split = 0.0;
    parameter real pull_slope   = 0.5 from [0:inf);
    parameter real pull_advance = 0.08 from [0:0.25);
    parameter real pull_delay   = 0.08 from [0:0.25);
    parameter real pull_fall    = 0.889 from (0:inf);
    parameter real lock_phase   = 0.0;
    parameter real ref_delay    = 2e-9;
    parameter real fref         = 250e6 from (0:inf);
    parameter real vdd          = 0.7 from (0:inf);

    // Timing sampler: untrimmed null at lock points a (lock_phase) and b
    // (half a cycle on) for N = 12 and 24, negative when it decides before
    // the lock point, and the trim, which moves both by trim_sign x
    // trim_step a code from trim_nominal
    parameter real null_a_n12   = 0.0;
    parameter real null_b_n12   = 0.0;
    parameter real null_a_n24   = 0.0;
    parameter real null_b_n24   = 0.0;
    parameter real trim_step    = 0.5e-12 from [0:inf);
    parameter real trim_sign    = 1.0 from [-1:1] exclude (-1:1);
    parameter real trim_nominal = 64.0;

    // bb_pol: the ring phases (cycles from the stage-0 crossing, as
    // lock_phase) at which it turns 1 and 0 at trim_nominal, and how far
    // each moves later a code (s, negative for earlier)
    parameter real pol_up        = 1.0 / 3.0;
    parameter real pol_down      = 5.0 / 6.0;
    parameter real pol_up_step   = 0.0;
    parameter real pol_down_step = 0.0;

    // per-cycle jitter (s rms a ring cycle), scaling the unit normal that
    // the noise input holds for each reference cycle
    parameter real jitter       = 0.0 from [0:inf);

    // charge scale, glide threshold (fine steps), hold time, step as a share
    // of the reference and divided periods
    parameter real kq       = 1e-18 from (0:inf);
    parameter real glide    = 0.05 from (0:inf);
    parameter real tau_hold = 1e-18 from (0:inf);
    parameter real gout     = 1e-3 from (0:inf);
    parameter real share    = 0.45 from (0:0.5);

    // ==========================================================================
    // Functions
    // ==========================================================================

    // 1/f bilinear over the code corners, bowed along C through the middle
    analog function real period;
        input u, v, ll, lh, mid, hl, hh;
        real u, v, ll, lh, mid, hl, hh;
        real um, vm, corners, middle;
        begin
            um = 23.0 / 45.0;
            vm = 95.0 / 189.0;
            corners = (1 - u) * (1 - v) / ll + (1 - u) * v / lh + u * (1 - v) / hl + u * v / hh;
            middle  = (1 - um) * (1 - vm) / ll + (1 - um) * vm / lh + um * (1 - vm) / hl
                      + um * vm / hh;
            period  = corners + (1.0 / mid - middle) * u * (1 - u) / (um * (1 - um));
        end
    endfunction

    analog function real level;
        input x, vdd;
        real x, vdd;
        level = (x > 0.5 * vdd) ? 1.0 : 0.0;
    endfunction

    // ==========================================================================
    // Equations
    // ==========================================================================

    real coarse, fine, u, v, band, modulus;
    real period_cold, period_warm, period_hot, lnf, f_free;
    real rate, cycles, fraction, high, to_edge, swing, error, peak, size, pull;
    real ring, ahead, phase, divided, ph0, ph2;
    real trim, ratio, part, null_a, null_b, shift, kick, up, down, high_part;

    analog begin
        // codes
        coarse  = 32 * level(V(c5), vdd) + 16 * level(V(c4), vdd) + 8 * level(V(c3), vdd)
                  + 4 * level(V(c2), vdd) + 2 * level(V(c1), vdd) + level(V(c0), vdd);
        fine    = 128 * level(V(f7), vdd) + 64 * level(V(f6), vdd) + 32 * level(V(f5), vdd)
                  + 16 * level(V(f4), vdd) + 8 * level(V(f3), vdd) + 4 * level(V(f2), vdd)
                  + 2 * level(V(f1), vdd) + level(V(f0), vdd);
        band    = 2 * level(V(b1), vdd) + level(V(b0), vdd);
        modulus = 8 * level(V(m3), vdd) + 4 * level(V(m2), vdd) + 2 * level(V(m1), vdd)
                  + level(V(m0), vdd);
        if (modulus < 6) modulus = 6;
        if (modulus > 12) modulus = 12;
        trim    = 64 * level(V(t6), vdd) + 32 * level(V(t5), vdd) + 16 * level(V(t4), vdd)
                  + 8 * level(V(t3), vdd) + 4 * level(V(t2), vdd) + 2 * level(V(t1), vdd)
                  + level(V(t0), vdd);

        // first-order lag of the bank codes
        I(dc) <+ kq * (ddt(V(dc) + coarse) + V(dc) / tau);
        I(df) <+ kq * (ddt(V(df) + fine) + V(df) / tau);
        if (abs(V(dc)) * 112 + abs(V(df)) > glide)
            $bound_step(tau / 8);
        u = (coarse + V(dc)) / 45.0;
        v = (fine + V(df)) / 189.0;

        // free-running frequency, ln f piecewise linear in temperature
        if (band == 0) period_cold = period(u, v, freq_b0_cold_ll, freq_b0_cold_lh, freq_b0_cold_mid, freq_b0_cold_hl, freq_b0_cold_hh);
        else if (band == 1) period_cold = period(u, v, freq_b1_cold_ll, freq_b1_cold_lh, freq_b1_cold_mid, freq_b1_cold_hl, freq_b1_cold_hh);
        else if (band == 2) period_cold = period(u, v, freq_b2_cold_ll, freq_b2_cold_lh, freq_b2_cold_mid, freq_b2_cold_hl, freq_b2_cold_hh);
        else period_cold = period(u, v, freq_b3_cold_ll, freq_b3_cold_lh, freq_b3_cold_mid, freq_b3_cold_hl, freq_b3_cold_hh);
        if (band == 0) period_warm = period(u, v, freq_b0_warm_ll, freq_b0_warm_lh, freq_b0_warm_mid, freq_b0_warm_hl, freq_b0_warm_hh);
        else if (band == 1) period_warm = period(u, v, freq_b1_warm_ll, freq_b1_warm_lh, freq_b1_warm_mid, freq_b1_warm_hl, freq_b1_warm_hh);
        else if (band == 2) period_warm = period(u, v, freq_b2_warm_ll, freq_b2_warm_lh, freq_b2_warm_mid, freq_b2_warm_hl, freq_b2_warm_hh);
        else period_warm = period(u, v, freq_b3_warm_ll, freq_b3_warm_lh, freq_b3_warm_mid, freq_b3_warm_hl, freq_b3_warm_hh);
        if (band == 0) period_hot = period(u, v, freq_b0_hot_ll, freq_b0_hot_lh, freq_b0_hot_mid, freq_b0_hot_hl, freq_b0_hot_hh);
        else if (band == 1) period_hot = period(u, v, freq_b1_hot_ll, freq_b1_hot_lh, freq_b1_hot_mid, freq_b1_hot_hl, freq_b1_hot_hh);
        else if (band == 2) period_hot = period(u, v, freq_b2_hot_ll, freq_b2_hot_lh, freq_b2_hot_mid, freq_b2_hot_hl, freq_b2_hot_hh);
        else period_hot = period(u, v, freq_b3_hot_ll, freq_b3_hot_lh, freq_b3_hot_mid, freq_b3_hot_hl, freq_b3_hot_hh);
        if (V(temp) <= temp_warm)
            lnf = -ln(period_cold) + (V(temp) - temp_cold) / (temp_warm - temp_cold)
                  * (ln(period_cold) - ln(period_warm));
        else
            lnf = -ln(period_warm) + (V(temp) - temp_warm) / (temp_hot - temp_warm)
                  * (ln(period_warm) - ln(period_hot));
        f_free = exp(lnf);

        // reference from time: rising edges at whole cycles, high in the
        // first half, and the time left to the next rising edge
        cycles   = fref * ($abstime - ref_delay);
        fraction = cycles - floor(cycles);
        high     = (fraction < 0.5) ? 1 : 0;
        to_edge  = (1 - fraction) / fref;
        $bound_step(share * min(1 / fref, 2 * modulus / max(f_free, 1.0)));

        // Ring phase, ring stopped in power-down. The period split is the
        // integral of a rate higher by split / 2 in the high half and lower
        // in the low half, a triangle that is zero on every rising edge.
        // The jitter of the reference cycle's f / f_ref ring cycles enters
        // with the pull, as one kick on each edge.
        rate  = f_free * (1 - level(V(pd), vdd));
        kick  = jitter * rate * sqrt(f_free / fref) * V(noise);
        swing = 0.5 * period_split * rate * min(fraction, 1 - fraction) / fref;
        I(th) <+ kq * (ddt(V(th)) - rate);
        ring  = V(th) + swing + V(q1) + V(off);
        ahead = ring - swing + rate * to_edge;

        // pull at the held phase, lock points half a cycle apart: the
        // slope at lock, a flat peak of its own on either side, and the
        // fall into the unstable zero a quarter cycle from lock
        error = V(hold) - lock_phase;
        error = error - floor(2 * error + 0.5) / 2;
        peak  = (error < 0) ? pull_advance : pull_delay;
        size  = abs(error);
        size  = min(min(pull_slope * size, peak), pull_fall * (0.25 - size));
        pull  = (error < 0) ? size : -size;

        // Two-phase holds: hold, gate and q2 track in the low half, q1 and
        // hold2 in the high half. hold and gate carry the phase and the
        // injection enable as they will be on the coming rising edge.
        I(hold)  <+ kq * (ddt(V(hold))  + (1 - high) * (V(hold) - ahead) / tau_hold);
        I(gate)  <+ kq * (ddt(V(gate))  + (1 - high) * (V(gate) - level(V(inj), vdd)) / tau_hold);
        I(q2)    <+ kq * (ddt(V(q2))    + (1 - high) * (V(q2) - V(q1)) / tau_hold);
        I(q1)    <+ kq * (ddt(V(q1))    + high * (V(q1) - V(q2) - pull * V(gate) - kick) / tau_hold);
        I(hold2) <+ kq * (ddt(V(hold2)) + high * (V(hold2) - V(hold)) / tau_hold);

        // Clock, divider and samplers. The detector levels come from the
        // phase held for the edge, which is settled before the clock rises.
        divided = ring / (2 * modulus);
        phase   = divided - floor(divided);
        I(clk)   <+ gout * (V(clk) - high * vdd);
        I(div_i) <+ gout * (V(div_i) - ((phase < 0.5) ? vdd : 0));
        divided = V(hold) / (2 * modulus);
        phase   = divided - floor(divided);
        I(fd_i)  <+ gout * (V(fd_i) - ((phase < 0.5) ? vdd : 0));
        I(fd_q)  <+ gout * (V(fd_q) - ((phase >= 0.25 && phase < 0.75) ? vdd : 0));

        // Timing sampler: the sign of the held phase against its lock point
        // moved by that point's null and the trim, the null linear in N
        // between 12 and 24. bb_pol is stage 2's own sign at its sampler's
        // instant, which the trim moves too, whichever lock point the ring
        // is nearer.
        ratio  = min(max((2 * modulus - 12) / 12.0, 0), 1);
        null_a = null_a_n12 + ratio * (null_a_n24 - null_a_n12);
        null_b = null_b_n12 + ratio * (null_b_n24 - null_b_n12);
        part   = V(hold2) - lock_phase;
        part   = part - floor(part);
        shift  = ((part >= 0.25 && part < 0.75) ? null_b : null_a)
                 + trim_sign * (trim - trim_nominal) * trim_step;
        ph0 = V(hold2) - lock_phase - shift * f_free + 0.5;
        ph0 = ph0 - floor(ph0);
        up        = pol_up + pol_up_step * (trim - trim_nominal) * f_free;
        down      = pol_down + pol_down_step * (trim - trim_nominal) * f_free;
        high_part = down - up - floor(down - up);
        ph2 = V(hold2) - up;
        ph2 = ph2 - floor(ph2);
        I(stage0) <+ gout * (V(stage0) - ((ph0 < 0.5) ? vdd : 0));
        I(stage2) <+ gout * (V(stage2) - ((ph2 < high_part) ? vdd : 0));
    end

endmodule

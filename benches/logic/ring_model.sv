// ------------------------------------------------------------------------------
// ring_model.sv    ring phase with code lag, split and injection pull
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The phase is advanced only at the reference edges and at a few points in
// between while a code glides, and each stretch is published as a segment of
// constant rate. The divider places its edges inside a segment, so no event
// runs at the ring frequency. The reference must be a steady square wave of
// HALF_PS half period, because each segment ends at the next expected edge.

// The lag, split and pull defaults are the model bench's fits at tt
// (signoff sim model, tt, 2026-12-20): code lag 92.8 ps, split 1.135e-4,
// pull slope 0.864 and peak 0.112 ring cycle.

module ring_model #(
    parameter int  HALF_PS     = 2000,
    parameter real LAG_PS      = 92.8,
    parameter real SPLIT       = 1.135e-4,
    parameter real PULL_SLOPE  = 0.864,
    parameter real PULL_PEAK   = 0.112,
    // fall into the unstable zero; the default meets the peak where the
    // slope does, a triangle from the peak to a quarter cycle
    parameter real PULL_FALL   = PULL_PEAK / (0.25 - PULL_PEAK / PULL_SLOPE),
    parameter int  GLIDE_STEPS = 8
) (
    input  logic       clk,
    input  logic [3:0] coarse0,
    input  logic [3:0] coarse1,
    input  logic [3:0] coarse2,
    input  logic [5:0] fine0,
    input  logic [5:0] fine1,
    input  logic [5:0] fine2,
    input  logic [1:0] bias,
    input  logic       pd,
    input  logic       inj_en,
    input  int         fit,
    input  real        temp,
    input  logic       dead,
    input  real        scale,
    output int         seg,
    output real        seg_t0,
    output real        seg_t1,
    output real        seg_theta,
    output real        seg_rate,
    output int         edge_count,
    output real        edge_theta,
    output real        edge_rate,
    output logic       edge_pulsed,
    output logic       running
);

    import ring_fit::*;

    real theta;
    real t_mark;
    real rate;
    real x_start;
    real x_target;
    real t_code;
    real kick;
    real arrival;
    bit  arrival_armed;
    int  arrival_edge;
    int  band;
    logic gliding;

    real cache_x, cache_temp, cache_scale, cache_rate;
    int  cache_band, cache_fit;

    // ==========================================================================
    // Equations
    // ==========================================================================

    // C and F are the sums of the three stages' codes
    logic [5:0] coarse_sum;
    logic [7:0] fine_sum;
    logic       codes_known, bias_known;

    assign coarse_sum  = coarse0 + coarse1 + coarse2;
    assign fine_sum    = fine0 + fine1 + fine2;
    assign codes_known = (^{coarse0, coarse1, coarse2, fine0, fine1, fine2}) !== 1'bx;
    assign bias_known  = !$isunknown(bias);

    // first-order code lag
    function real x_at(input real t);
        if (!gliding) return x_target;
        return x_target + (x_start - x_target) * $exp(-(t - t_code) / LAG_PS);
    endfunction

    // free-running cycles per ps, kept because f_free is slow in Icarus
    function real free_rate(input real x);
        if (x != cache_x || band != cache_band || temp != cache_temp || fit != cache_fit
            || scale != cache_scale) begin
            cache_x     = x;
            cache_band  = band;
            cache_temp  = temp;
            cache_fit   = fit;
            cache_scale = scale;
            cache_rate  = free_run::free_ghz(fit, band, x, temp) * scale * 1.0e-3;
        end
        return cache_rate;
    endfunction

    // error to the nearer of two lock points half a cycle apart
    function real lock_error(input real phase);
        return phase - $floor(2.0 * phase + 0.5) / 2.0;
    endfunction

    // pull: slope PULL_SLOPE at lock, flat peak PULL_PEAK, fall PULL_FALL
    // into the unstable zero a quarter cycle from lock (model/ring_phase.va
    // with both sides' peaks equal)
    function real pull(input real error);
        real distance, size;
        distance = (error < 0.0) ? -error : error;
        size = (PULL_SLOPE * distance < PULL_PEAK) ? PULL_SLOPE * distance : PULL_PEAK;
        if (PULL_FALL * (0.25 - distance) < size) size = PULL_FALL * (0.25 - distance);
        return (error < 0.0) ? -size : size;
    endfunction

    // ==========================================================================
    // Testbench access
    // ==========================================================================

    // phase step, applied at the next rising edge
    task shift(input real cycles);
        kick = kick + cycles;
    endtask

    // Phase at the next pulsed edge, reached by a step of at most half a
    // cycle just before it, as a ring gliding to a new code arrives.
    task arrive_at(input real phase);
        arrival       = phase;
        arrival_armed = 1'b1;
        arrival_edge  = -1;
    endtask

    function real phase_now();
        return seg_theta + seg_rate * ($realtime - seg_t0);
    endfunction

    function real ghz_now();
        return seg_rate * 1.0e3;
    endfunction

    // ==========================================================================
    // Phase
    // ==========================================================================

    real  now, edge_time, stop, x_new, split, jump;
    int   step;

    initial begin
        theta       = 0.0;
        t_mark      = 0.0;
        rate        = 0.0;
        x_start     = 0.0;
        x_target    = 0.0;
        t_code      = 0.0;
        kick        = 0.0;
        arrival     = 0.0;
        arrival_armed = 1'b0;
        arrival_edge  = -1;
        band        = 0;
        gliding     = 1'b0;
        cache_x     = -1.0;
        cache_temp  = 0.0;
        cache_scale = 0.0;
        cache_rate  = 0.0;
        cache_band  = 0;
        cache_fit   = -1;
        seg         = 0;
        seg_t0      = 0.0;
        seg_t1      = 0.0;
        seg_theta   = 0.0;
        seg_rate    = 0.0;
        edge_count  = 0;
        edge_theta  = 0.0;
        edge_rate   = 0.0;
        edge_pulsed = 1'b0;
        running     = 1'b0;

        forever begin
            @(clk);
            edge_time = $realtime;
            theta     = theta + rate * (edge_time - t_mark);
            t_mark    = edge_time;

            // Falling edge: only the split changes, because codes and
            // controls are read after the rising edge. A glide keeps its
            // own steps.
            if (clk !== 1'b1 && !gliding) begin
                rate      = running ? cache_rate * (1.0 - SPLIT) : 0.0;
                seg_t0    = edge_time;
                seg_t1    = edge_time + HALF_PS;
                seg_theta = theta;
                seg_rate  = rate;
                seg       = seg + 1;
                continue;
            end

            // rising edge: sample, then pull
            if (clk === 1'b1) begin
                if (arrival_armed && inj_en === 1'b1 && running) begin
                    jump  = arrival - (theta - $floor(theta));
                    theta = theta + jump - $floor(jump + 0.5);
                    arrival_armed = 1'b0;
                    arrival_edge  = edge_count + 1;
                end
                edge_theta  = theta;
                edge_rate   = rate;
                edge_pulsed = (inj_en === 1'b1) && running;
                if (edge_pulsed) theta = theta - pull(lock_error(theta));
                theta      = theta + kick;
                kick       = 0.0;
                edge_count = edge_count + 1;
            end

            // Codes registered on this edge reach the banks 1 ps later, and a
            // divider edge due in that picosecond is placed at its end.
            #1;
            now    = edge_time + 1.0;
            theta  = theta + rate;
            t_mark = now;

            // controls, registered on the rising edge
            if (clk === 1'b1) begin
                x_new = codes_known ? 112.0 * coarse_sum + fine_sum : x_target;
                if (gliding || x_new != x_target) begin
                    x_start  = x_at(now);
                    x_target = x_new;
                    t_code   = now;
                    gliding  = (x_start - x_target > 0.05) || (x_target - x_start > 0.05);
                end
                if (bias_known) band = bias;
                running = (pd !== 1'b1) && (dead !== 1'b1) && scale > 0.0;
            end
            split = (clk === 1'b1) ? 1.0 + SPLIT : 1.0 - SPLIT;

            // one segment to the next edge, or a few while the code glides
            if (!gliding) begin
                if (x_target != cache_x || band != cache_band || temp != cache_temp
                    || fit != cache_fit || scale != cache_scale)
                    rate = free_rate(x_target);
                rate      = running ? cache_rate * split : 0.0;
                seg_t0    = now;
                seg_t1    = edge_time + HALF_PS;
                seg_theta = theta;
                seg_rate  = rate;
                seg       = seg + 1;
            end else begin
                step = 0;
                while (step < GLIDE_STEPS) begin
                    stop = edge_time + real'(HALF_PS * (step + 1) / GLIDE_STEPS);
                    rate = running ? free_rate(x_at((now + stop) / 2.0)) * split : 0.0;
                    seg_t0    = now;
                    seg_t1    = stop;
                    seg_theta = theta;
                    seg_rate  = rate;
                    seg       = seg + 1;
                    step      = step + 1;
                    if (step < GLIDE_STEPS) begin
                        #(stop - now);
                        now    = $realtime;
                        theta  = theta + rate * (now - t_mark);
                        t_mark = now;
                    end
                end
            end
        end
    end

endmodule

// ------------------------------------------------------------------------------
// div_model.sv    divide-by-2M ring divider with quadrature output
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// div_i rises at every 2M ring cycles and div_q follows a quarter of its period
// later. The modulus is taken at the rising edge of div_i, as the counter
// retimes it. Each edge is placed inside the ring's present segment, and an
// edge that would fall at or after the segment's end waits for the next one.
//
// Two testbench inputs move the edges: skew (ring cycles) shifts div_i
// against the ring and takes effect at a div_i rising edge, as one longer or
// shorter period, and every edge moves by a uniform random amount of up to
// jitter (ring cycles) either way.

module div_model (
    input  int         seg,
    input  real        seg_t0,
    input  real        seg_t1,
    input  real        seg_theta,
    input  real        seg_rate,
    input  logic [3:0] div_m,
    input  real        skew,
    input  real        jitter,
    output logic       div_i,
    output logic       div_q
);

    real base;
    real skew_applied;
    real threshold;
    real crossing;
    real wait_ps;
    int  modulus;
    int  quarter;
    int  seed;

    // The loop is written flat because task calls and disables cost more
    // than the arithmetic in Icarus, and this loop runs four times a cycle.
    initial begin
        base         = 0.0;
        skew_applied = 0.0;
        seed         = 7;
        modulus      = 6;
        quarter      = 0;
        threshold    = 3.0;
        div_i        = 1'b1;
        div_q        = 1'b0;

        forever begin
            @(seg);
            while (seg_rate > 0.0) begin
                crossing = seg_t0 + (threshold - seg_theta) / seg_rate - $realtime;
                wait_ps  = (crossing > 0.0) ? $floor(crossing) : 0.0;
                if ($realtime + wait_ps >= seg_t1) break;
                #(wait_ps);

                // quarters: div_i rise, div_q rise, div_i fall, div_q fall
                quarter = (quarter == 3) ? 0 : quarter + 1;
                case (quarter)
                    0: begin
                        base         = base + 2.0 * modulus + skew - skew_applied;
                        skew_applied = skew;
                        if (!$isunknown(div_m))
                            modulus = (div_m < 4'd6) ? 6 : (div_m > 4'd12) ? 12 : int'(div_m);
                        div_i = 1'b1;
                    end
                    1: div_q = 1'b1;
                    2: div_i = 1'b0;
                    3: div_q = 1'b0;
                endcase

                threshold = base + 0.5 * modulus * (quarter + 1);
                if (jitter > 0.0)
                    threshold = threshold + jitter * $dist_uniform(seed, -1000, 1000) / 1000.0;
            end
        end
    end

endmodule

// ------------------------------------------------------------------------------
// bb_sampler_model.sv    timing and polarity samplers on stages 0 and 2
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Stage 0 is high for the first half of a ring cycle and stage 2 crosses a
// third of a cycle later, so (stage 0, stage 2) pass sectors of 120, 60, 120
// and 60 degrees. On a pulsed edge the timing sampler reads the shorted stage,
// which always says fast.
//
// The timing sampler's decision changes sign where the ring's phase at the
// pulse centre is the null of its lock point, null_zero near phase 0 and
// null_one near phase 1/2 (ps, negative when the sampler decides before the
// lock point). The trim moves both by trim_step a code from TRIM_ZERO, and
// the sign of trim_step is the circuit's convention. bb_pol is stage 2's sign
// at its own sampler's instant: 1 from the phase pol_up to pol_down at
// TRIM_ZERO, each flip moved later by its own ps a code.

module bb_sampler_model #(
    parameter int TRIM_BITS = 7,
    parameter int TRIM_ZERO = 64,
    parameter int DELAY_PS  = 100
) (
    input  int                   edge_count,
    input  real                  edge_theta,
    input  real                  edge_rate,
    input  logic                 edge_pulsed,
    input  logic [TRIM_BITS-1:0] trim,
    input  real                  null_zero,
    input  real                  null_one,
    input  real                  trim_step,
    input  real                  pol_up,
    input  real                  pol_down,
    input  real                  pol_up_move,
    input  real                  pol_down_move,
    output logic                 bb_early,
    output logic                 bb_pol
);

    function automatic logic positive(input real phase);
        return (phase - $floor(phase)) < 0.5;
    endfunction

    // the lock point nearer the phase, 1 for the one at half a cycle
    function automatic logic lock_point(input real phase);
        real part;
        part = phase - $floor(phase);
        return part >= 0.25 && part < 0.75;
    endfunction

    initial begin
        bb_early = 1'b0;
        bb_pol   = 1'b0;
    end

    always @(edge_count) begin : sample
        real  null_ps, phase, moved, up, down, high;
        int   code;
        logic stage0, stage2;
        code    = $isunknown(trim) ? TRIM_ZERO : int'(trim);
        null_ps = (lock_point(edge_theta) ? null_one : null_zero) + trim_step * (code - TRIM_ZERO);
        phase   = edge_theta - null_ps * edge_rate;
        stage0  = positive(phase);
        moved   = edge_rate * (code - TRIM_ZERO);
        up      = pol_up + pol_up_move * moved;
        down    = pol_down + pol_down_move * moved;
        high    = down - up - $floor(down - up);
        stage2  = (edge_theta - up - $floor(edge_theta - up)) < high;
        bb_pol   <= #(DELAY_PS) stage2;
        bb_early <= #(DELAY_PS) (edge_pulsed ? !stage2 : stage0);
    end

endmodule

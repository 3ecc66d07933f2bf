// ------------------------------------------------------------------------------
// bb_sampler_model.sv    timing and polarity samplers on stages 0 and 2
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Stage 0 is high for the first half of a ring cycle and stage 2 crosses a
// third of a cycle later, so (stage 0, stage 2) pass sectors of 120, 60, 120
// and 60 degrees. On a pulsed edge the timing sampler reads the shorted stage,
// which always says fast.

module bb_sampler_model #(
    parameter real OFFSET_PS = 0.5,
    parameter int  DELAY_PS  = 100
) (
    input  int   edge_count,
    input  real  edge_theta,
    input  real  edge_rate,
    input  logic edge_pulsed,
    output logic bb_early,
    output logic bb_pol
);

    function automatic logic positive(input real phase);
        return (phase - $floor(phase)) < 0.5;
    endfunction

    initial begin
        bb_early = 1'b0;
        bb_pol   = 1'b0;
    end

    always @(edge_count) begin : sample
        real  phase;
        logic stage0, stage2;
        phase  = edge_theta + OFFSET_PS * edge_rate;
        stage0 = positive(phase);
        stage2 = positive(phase - 1.0 / 3.0);
        bb_pol   <= #(DELAY_PS) stage2;
        bb_early <= #(DELAY_PS) (edge_pulsed ? !stage2 : stage0);
    end

endmodule

// ------------------------------------------------------------------------------
// out_buf_model.sv    glitch-free ring and reference switch with park
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The ring side's two synchroniser flops are clocked by the ring, which has
// many edges in each reference half cycle, so the model steps them at every
// reference edge while the ring runs. A stopped ring holds them until park
// clears them.

module out_buf_model (
    input  logic clk,
    input  logic running,
    input  logic sel_ring,
    input  logic en,
    input  logic park,
    output logic ref_selected,
    output logic ring_selected
);

    logic ring_sync, ring_gate, ref_gate;
    logic ring_want, ref_want;

    assign ring_want = sel_ring & en & ~park & ~ref_gate;
    assign ref_want  = ~sel_ring | park;

    initial begin
        ring_sync = 1'b0;
        ring_gate = 1'b0;
        ref_gate  = 1'b0;
    end

    always @(clk or posedge park) begin
        if (park === 1'b1) begin
            ring_sync <= 1'b0;
            ring_gate <= 1'b0;
        end else if (running) begin
            ring_sync <= ring_want === 1'b1;
            ring_gate <= ring_sync;
        end
    end

    always @(negedge clk)
        ref_gate <= (en & ref_want & ~ring_sync & ~ring_gate) === 1'b1;

    assign ref_selected  = ref_gate;
    assign ring_selected = ring_gate;

endmodule

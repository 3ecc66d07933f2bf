// ------------------------------------------------------------------------------
// sync_bit.sv    two-flop synchroniser
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module sync_bit #(
    parameter logic RESET = 1'b0
) (
    input  logic clk,
    input  logic reset_n,
    input  logic in,
    output logic out
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) stages <= {2{RESET}};
        else          stages <= {stages[0], in};
    end

    assign out = stages[1];

endmodule

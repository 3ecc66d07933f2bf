// ------------------------------------------------------------------------------
// code_spread.sv    interleaved bank codes for the three ring stages
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module code_spread #(
    parameter logic [7:0] FINE_RESET   = 8'd95,
    parameter logic [5:0] COARSE_RESET = 6'd23
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] fine,
    input  logic [5:0] coarse,
    output logic [5:0] fine0,
    output logic [5:0] fine1,
    output logic [5:0] fine2,
    output logic [3:0] coarse0,
    output logic [3:0] coarse1,
    output logic [3:0] coarse2
);

    // stage share floor((code + stage) / 3)
    function automatic logic [5:0] share(input logic [7:0] code, input int stage);
        logic [8:0] sum;
        sum = {1'b0, code} + 9'(stage);
        return 6'(sum / 9'd3);
    endfunction

    // The reset is released without a synchroniser on purpose. While rst_n
    // is low the tracker upstream is held at the same reset code, so D equals
    // the reset value at release and a recovery violation cannot change Q.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine0   <= share(FINE_RESET, 0);
            fine1   <= share(FINE_RESET, 1);
            fine2   <= share(FINE_RESET, 2);
            coarse0 <= 4'(share({2'b00, COARSE_RESET}, 0));
            coarse1 <= 4'(share({2'b00, COARSE_RESET}, 1));
            coarse2 <= 4'(share({2'b00, COARSE_RESET}, 2));
        end else begin
            fine0   <= share(fine, 0);
            fine1   <= share(fine, 1);
            fine2   <= share(fine, 2);
            coarse0 <= 4'(share({2'b00, coarse}, 0));
            coarse1 <= 4'(share({2'b00, coarse}, 1));
            coarse2 <= 4'(share({2'b00, coarse}, 2));
        end
    end

endmodule

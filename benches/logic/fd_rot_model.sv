// ------------------------------------------------------------------------------
// fd_rot_model.sv    quadrature-sampling rotational frequency detector
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module fd_rot_model #(
    parameter int DELAY_PS = 50
) (
    input  logic clk,
    input  logic div_i,
    input  logic div_q,
    output logic fd_up,
    output logic fd_beat
);

    logic i, q, last_i, last_q;
    logic step;

    // Q changes while I holds
    assign step = (q ^ last_q) & ~(i ^ last_i);

    initial begin
        {i, q, last_i, last_q} = 4'b0000;
        fd_up   = 1'b0;
        fd_beat = 1'b0;
    end

    always @(posedge clk) begin
        if (step) begin
            fd_beat <= #(DELAY_PS) last_i;
            fd_up   <= #(DELAY_PS) ~(q ^ i);
        end
        i      <= div_i;
        q      <= div_q;
        last_i <= i;
        last_q <= q;
    end

endmodule

// ------------------------------------------------------------------------------
// cycle_count.sv    Gray count of divided ring cycles
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module cycle_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reset_n,
    input  logic        div_i,
    output logic [11:0] count,
    output logic        exact_rise,
    output logic        exact_fall
);

    function automatic logic [11:0] to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int bit_index = 10; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
        return binary;
    endfunction

    // ==========================================================================
    // Counter in the divided clock
    // ==========================================================================
    // The counter's own reset is released in div_i, so a dead ring simply
    // leaves it at zero.

    logic [1:0]  div_reset;
    logic [11:0] binary;
    logic [11:0] gray;
    logic [11:0] binary_next;

    always_ff @(posedge div_i or negedge rst_n) begin
        if (!rst_n) div_reset <= 2'b00;
        else        div_reset <= {div_reset[0], 1'b1};
    end

    assign binary_next = binary + 12'd1;

    always_ff @(posedge div_i or negedge div_reset[1]) begin
        if (!div_reset[1]) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ==========================================================================
    // Captures on both reference edges
    // ==========================================================================
    // Each capture passes two flops of its own edge, and the falling one is
    // retimed to the rising edge. Only one Gray bit moves per divided cycle,
    // so a capture on a moving edge is off by at most one count.

    logic [11:0] rise_meta, rise_sync;
    logic [11:0] fall_meta, fall_sync, fall_retimed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_meta    <= '0;
            rise_sync    <= '0;
            fall_retimed <= '0;
        end else begin
            rise_meta    <= gray;
            rise_sync    <= rise_meta;
            fall_retimed <= fall_sync;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            fall_meta <= gray;
            fall_sync <= fall_meta;
        end
    end

    // ==========================================================================
    // Cycles per reference cycle
    // ==========================================================================
    // In lock the divided clock runs at the reference, so each capture moves
    // by exactly one per cycle. The capture whose sampling edge div_i's edge
    // sits on reads 0 and 2 in turn, and the other one stays at one.

    logic [11:0] rise_count, fall_count;
    logic [11:0] rise_last, fall_last;

    assign rise_count = to_binary(rise_sync);
    assign fall_count = to_binary(fall_retimed);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_last  <= '0;
            fall_last  <= '0;
            exact_rise <= 1'b0;
            exact_fall <= 1'b0;
        end else begin
            rise_last  <= rise_count;
            fall_last  <= fall_count;
            exact_rise <= (rise_count - rise_last) == 12'd1;
            exact_fall <= (fall_count - fall_last) == 12'd1;
        end
    end

    assign count = rise_count;

endmodule

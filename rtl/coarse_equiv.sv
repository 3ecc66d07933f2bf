// ------------------------------------------------------------------------------
// coarse_equiv.sv    learned fine steps per coarse step
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module coarse_equiv #(
    parameter logic [10:0] RESET_VALUE = 11'd1792,
    parameter int          INTERVAL    = 1024
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        learn,
    input  logic [6:0]  learned,
    input  logic        enable,
    input  logic        step_up,
    input  logic        step_down,
    input  logic        roll_up,
    input  logic        roll_down,
    output logic [10:0] equiv,
    output logic [6:0]  equiv_whole
);

    // Coarse units are identical, so one value serves every step. It is held
    // with 4 fractional bits, between 96 and 127.
    localparam logic [10:0] LOWEST  = 11'd1536;
    localparam logic [10:0] HIGHEST = 11'd2047;
    localparam int          TIMER_WIDTH = $clog2(INTERVAL);

    assign equiv_whole = 7'((12'(equiv) + 12'd8) >> 4);

    // ==========================================================================
    // Drift before a rollover
    // ==========================================================================

    logic [TIMER_WIDTH-1:0] timer;
    logic signed [7:0]      net;
    logic signed [7:0]      drift;
    logic signed [7:0]      step;

    always_comb begin
        step = '0;
        if (step_up && !step_down) step = 8'sd1;
        if (step_down && !step_up) step = -8'sd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer <= '0;
            net   <= '0;
            drift <= '0;
        end else if (!enable) begin
            timer <= '0;
            net   <= '0;
            drift <= '0;
        end else begin
            timer <= timer + 1'b1;
            if (timer == '1) begin
                drift <= net + step;
                net   <= '0;
            end else begin
                net <= net + step;
            end
        end
    end

    // ==========================================================================
    // Walk after a rollover
    // ==========================================================================
    // After C moves up by one and F down by the equivalent, an equivalent
    // that is short leaves the ring slow and the tracker walks F down, so
    //   true = equiv - direction x (walk - drift),
    // with the drift of the interval before taken out. Half of the error is
    // applied at each rollover. A second rollover inside the interval
    // abandons the estimate.

    logic                   measuring;
    logic                   upward;
    logic [TIMER_WIDTH-1:0] walk_timer;
    logic signed [7:0]      walk;
    logic signed [7:0]      anchor;
    logic signed [8:0]      error;
    logic signed [12:0]     moved_equiv;

    assign error       = 9'(walk) - 9'(anchor);
    assign moved_equiv = upward ? $signed({2'b00, equiv}) - 13'(error) * 13'sd8
                                : $signed({2'b00, equiv}) + 13'(error) * 13'sd8;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            equiv      <= RESET_VALUE;
            measuring  <= 1'b0;
            upward     <= 1'b0;
            walk_timer <= '0;
            walk       <= '0;
            anchor     <= '0;
        end else if (learn) begin
            equiv     <= {learned, 4'd0};
            measuring <= 1'b0;
        end else if (!enable) begin
            measuring <= 1'b0;
        end else if (roll_up || roll_down) begin
            measuring  <= !measuring;
            upward     <= roll_up;
            walk_timer <= '0;
            walk       <= '0;
            anchor     <= drift;
        end else if (measuring) begin
            walk_timer <= walk_timer + 1'b1;
            walk       <= walk + step;
            if (walk_timer == '1) begin
                measuring <= 1'b0;
                if (moved_equiv < $signed({2'b00, LOWEST}))       equiv <= LOWEST;
                else if (moved_equiv > $signed({2'b00, HIGHEST})) equiv <= HIGHEST;
                else                                               equiv <= 11'(moved_equiv);
            end
        end
    end

endmodule

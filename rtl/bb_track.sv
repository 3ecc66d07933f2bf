// ------------------------------------------------------------------------------
// bb_track.sv    bang-bang fine code tracking
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module bb_track #(
    // One fine step is about 2 MHz at 6 GHz. A run of THRESHOLD equal signs
    // moves F by one step, so the loop slews 2 MHz per THRESHOLD reference
    // cycles. Against a disturbance of one step (the smallest it resolves)
    // that is a first-order loop of f_ref / (2 pi THRESHOLD) = 250 MHz / 402
    // = 0.62 MHz, and 0.79 MHz with the relay's describing-function gain
    // 4 / pi. Referring the step to the reference (divide by N) scales slew
    // and disturbance alike, so the estimate holds at every ratio. The
    // latency from sampler to bank is four to five cycles, far below
    // THRESHOLD, so the limit cycle stays one step wide.
    parameter int          THRESHOLD    = 64,
    parameter logic [7:0]  FINE_RESET   = 8'd95,
    parameter logic [5:0]  COARSE_RESET = 6'd23
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       track_en,
    input  logic       load,
    input  logic [7:0] preset_fine,
    input  logic [5:0] preset_coarse,
    input  logic       bb_early,
    input  logic       bb_pol,
    output logic [7:0] fine,
    output logic [5:0] coarse,
    output logic       fine_rail
);

    localparam logic [7:0] FINE_MAX   = 8'd189;
    localparam logic [5:0] COARSE_MAX = 6'd45;
    localparam int         WIDTH      = $clog2(THRESHOLD) + 1;
    localparam logic signed [WIDTH-1:0] LIMIT = WIDTH'(THRESHOLD - 1);

    // ==========================================================================
    // Reset release
    // ==========================================================================

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ==========================================================================
    // Sampler synchronisers
    // ==========================================================================

    logic [1:0] early_sync;
    logic [1:0] pol_sync;
    logic       fast;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            early_sync <= 2'b00;
            pol_sync   <= 2'b00;
        end else begin
            early_sync <= {early_sync[0], bb_early};
            pol_sync   <= {pol_sync[0], bb_pol};
        end
    end

    // ring fast, so more capacitance
    assign fast = early_sync[1] ^ pol_sync[1];

    // ==========================================================================
    // Accumulator and fine code
    // ==========================================================================

    logic signed [WIDTH-1:0] count;
    logic                    primed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fine   <= FINE_RESET;
            coarse <= COARSE_RESET;
            count  <= '0;
            primed <= 1'b0;
        end else if (!primed || load) begin
            fine   <= (preset_fine > FINE_MAX) ? FINE_MAX : preset_fine;
            coarse <= (preset_coarse > COARSE_MAX) ? COARSE_MAX : preset_coarse;
            count  <= '0;
            primed <= 1'b1;
        end else if (!track_en) begin
            count <= '0;
        end else if (fast && count == LIMIT) begin
            count <= '0;
            if (fine != FINE_MAX) fine <= fine + 8'd1;
        end else if (!fast && count == -LIMIT) begin
            count <= '0;
            if (fine != 8'd0) fine <= fine - 8'd1;
        end else begin
            count <= fast ? count + 1 : count - 1;
        end
    end

    assign fine_rail = (fine == 8'd0) || (fine == FINE_MAX);

endmodule

// ------------------------------------------------------------------------------
// bb_track.sv    bang-bang fine code tracking
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module bb_track #(
    // One reference edge in DROP_PERIOD fires no pulse, and only the sampler
    // result of that edge is used, because on a pulsed edge the sampler reads
    // stage 0 while the switch holds it. Across a drop the ring runs 2N cycles
    // unpulled, so at the tracked code (within one 2 MHz step of the null) it
    // walks 2 x 2 MHz / 250 MHz = 0.016 of a cycle, 2.7 ps at 6 GHz, against
    // about 18 ps that one pulse can correct. The walk recurs at
    // 250 MHz / 16 = 15.6 MHz and is estimated under 1 ps rms, and it moves
    // the reference sideband by about 1/16, 0.5 dB.
    parameter int          DROP_PERIOD  = 16,

    // A run of THRESHOLD equal decisions moves F by one step of about 2 MHz,
    // so the loop slews one step per DROP_PERIOD x THRESHOLD = 64 reference
    // cycles. Against a disturbance of one step that is a first-order loop
    // of 250 MHz / (2 pi 64) = 0.62 MHz, and 0.79 MHz with the relay's
    // describing-function gain 4 / pi. Referring the step to the reference
    // (divide by N) scales slew and disturbance alike, so the estimate holds
    // at every ratio. A decision reaches the bank four cycles after its
    // dropped edge and the injection settles the phase within about two
    // more, well inside DROP_PERIOD, so the limit cycle stays one step wide.
    parameter int          THRESHOLD    = 4,
    parameter logic [7:0]  FINE_RESET   = 8'd95,
    parameter logic [5:0]  COARSE_RESET = 6'd23,

    // The d_cosim top keeps injection on through reset, the full logic
    // keeps it off until the sequencer asks for it.
    parameter logic        INJECT_RESET = 1'b1,
    parameter int          TRIM_BITS    = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       inject,
    input  logic       track_en,
    input  logic       load,
    input  logic [7:0] preset_fine,
    input  logic [5:0] preset_coarse,
    input  logic       bb_early,
    input  logic       bb_pol,
    input  logic       roll_en,
    input  logic [6:0] equiv,
    input  logic       judge,
    input  logic [TRIM_BITS-1:0] trim_zero,
    input  logic [TRIM_BITS-1:0] trim_one,
    input  logic       trim_hold,
    input  logic [TRIM_BITS-1:0] trim_held,
    output logic [7:0] fine,
    output logic [5:0] coarse,
    output logic       fine_rail,
    output logic       inj_en,
    output logic       step_up,
    output logic       step_down,
    output logic       roll_up,
    output logic       roll_down,
    output logic       decided,
    output logic       decision,
    output logic [TRIM_BITS-1:0] trim
);

    localparam logic [7:0] FINE_MAX   = 8'd189;
    localparam logic [5:0] COARSE_MAX = 6'd45;
    localparam int         WIDTH      = $clog2(THRESHOLD) + 1;
    localparam logic signed [WIDTH-1:0] LIMIT = WIDTH'(THRESHOLD - 1);
    localparam int         SLOT_WIDTH = (DROP_PERIOD > 1) ? $clog2(DROP_PERIOD) : 1;
    localparam logic [SLOT_WIDTH-1:0] SLOT_LAST = SLOT_WIDTH'(DROP_PERIOD - 1);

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
    // Drop schedule
    // ==========================================================================

    logic                  primed;
    logic                  tracking;
    logic [SLOT_WIDTH-1:0] slot;
    logic [2:0]            dropped;

    // judge drops pulses and reports each decision with F held, for the
    // trim search of calibration
    assign tracking = primed && (track_en || judge) && inject && !load;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                               slot <= '0;
        else if (!tracking || slot == SLOT_LAST)    slot <= '0;
        else                                        slot <= slot + 1'b1;
    end

    // inj_en is launched on the falling edge, half a cycle from the rising
    // edge whose pulse it gates, so it can never cut a pulse short. Reset sets
    // it at once, so a runt pulse can occur only when reset is asserted, and
    // the loop restarts then anyway.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) inj_en <= INJECT_RESET;
        else          inj_en <= inject && !(tracking && slot == SLOT_LAST);
    end

    // The sampler result of a dropped edge settles about 100 ps after it,
    // passes the two synchroniser flops on the next two edges and is read on
    // the third, so the mark of a dropped edge is delayed by three.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)       dropped <= 3'b000;
        else if (!tracking) dropped <= 3'b000;
        else                dropped <= {dropped[1:0], !inj_en};
    end

    // ==========================================================================
    // Accumulator and fine code
    // ==========================================================================

    logic signed [WIDTH-1:0] count;
    logic                    raise;
    logic                    lower;
    logic                    top_roll;
    logic                    bottom_roll;

    assign raise = tracking && !judge && dropped[2] && fast && count == LIMIT;
    assign lower = tracking && !judge && dropped[2] && !fast && count == -LIMIT;

    // A step past either end of F moves C by one and F back by the learned
    // coarse equivalent, in the same register update, so the ring sees one
    // step of about one fine unit.
    assign top_roll    = raise && fine == FINE_MAX && roll_en && coarse != COARSE_MAX;
    assign bottom_roll = lower && fine == 8'd0 && roll_en && coarse != 6'd0;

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
        end else if (!tracking || judge) begin
            count <= '0;
        end else if (dropped[2]) begin
            if (raise) begin
                count <= '0;
                if (top_roll) begin
                    coarse <= coarse + 6'd1;
                    fine   <= FINE_MAX + 8'd1 - {1'b0, equiv};
                end else if (fine != FINE_MAX) begin
                    fine <= fine + 8'd1;
                end
            end else if (lower) begin
                count <= '0;
                if (bottom_roll) begin
                    coarse <= coarse - 6'd1;
                    fine   <= {1'b0, equiv} - 8'd1;
                end else if (fine != 8'd0) begin
                    fine <= fine - 8'd1;
                end
            end else begin
                count <= fast ? count + 1'b1 : count - 1'b1;
            end
        end
    end

    // decision strobes for the code table
    assign step_up   = raise && (fine != FINE_MAX || top_roll);
    assign step_down = lower && (fine != 8'd0 || bottom_roll);
    assign roll_up   = top_roll;
    assign roll_down = bottom_roll;

    assign fine_rail = (fine == 8'd0) || (fine == FINE_MAX);

    assign decided  = tracking && dropped[2];
    assign decision = fast;

    // ==========================================================================
    // Sampler trim
    // ==========================================================================
    // Each lock point has its own trim, because the comparator's offset
    // changes sign with the direction of the stage-0 crossing.

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)       trim <= TRIM_BITS'(1 << (TRIM_BITS - 1));
        else if (trim_hold) trim <= trim_held;
        else                trim <= pol_sync[1] ? trim_one : trim_zero;
    end

endmodule

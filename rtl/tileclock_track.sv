// ------------------------------------------------------------------------------
// tileclock_track.sv    fine tracking top for the d_cosim joint
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The Icarus shim of d_cosim passes each port as one 32-bit word, and the
// shim for Verilator reorders ports, so the top keeps exactly one input and one
// output vector, each of at most 32 bits, with the first node of the instance
// as the MSB.
module tileclock_track #(
    parameter int         DROP_PERIOD   = 16,
    parameter int         THRESHOLD     = 4,
    parameter logic [7:0] PRESET_FINE   = 8'd95,
    parameter logic [5:0] PRESET_COARSE = 6'd23
) (
    input  logic [5:0]  pins_in,
    output logic [31:0] pins_out
);

    // ==========================================================================
    // Pins
    // ==========================================================================

    logic       clk;
    logic       rst_n;
    logic       track_en;
    logic       load;
    logic       bb_early;
    logic       bb_pol;
    logic [5:0] fine0, fine1, fine2;
    logic [3:0] coarse0, coarse1, coarse2;
    logic       fine_rail;
    logic       inj_en;

    assign {clk, rst_n, track_en, load, bb_early, bb_pol} = pins_in;

    assign pins_out = {fine0, fine1, fine2, coarse0, coarse1, coarse2, fine_rail, inj_en};

    // ==========================================================================
    // Preset codes
    // ==========================================================================
    // In simulation the preset comes from the plusargs +fine=F and +coarse=C
    // (d_cosim sim_args), so one compiled image serves every bench. A value
    // that is garbled or out of range stops the run, because the clamp would
    // hide a bench error.

    logic [7:0] preset_fine;
    logic [5:0] preset_coarse;

`ifdef SYNTHESIS
    assign preset_fine   = PRESET_FINE;
    assign preset_coarse = PRESET_COARSE;
`else
    initial begin
        integer value;

        preset_fine   = PRESET_FINE;
        preset_coarse = PRESET_COARSE;
        if ($value$plusargs("fine=%d", value)) begin
            if ((^value) === 1'bx || value < 0 || value > 189)
                $fatal(1, "tileclock_track: preset fine %0d is outside 0..189", value);
            preset_fine = 8'(value);
        end
        if ($value$plusargs("coarse=%d", value)) begin
            if ((^value) === 1'bx || value < 0 || value > 45)
                $fatal(1, "tileclock_track: preset coarse %0d is outside 0..45", value);
            preset_coarse = 6'(value);
        end
        $display("tileclock_track: preset fine %0d coarse %0d threshold %0d drop period %0d",
                 preset_fine, preset_coarse, THRESHOLD, DROP_PERIOD);
    end
`endif

    // ==========================================================================
    // Tracking and spreading
    // ==========================================================================

    logic [7:0] fine;
    logic [5:0] coarse;

    bb_track #(
        .DROP_PERIOD (DROP_PERIOD),
        .THRESHOLD   (THRESHOLD)
    ) tracker (
        .clk           (clk),
        .rst_n         (rst_n),
        .inject        (1'b1),
        .track_en      (track_en),
        .load          (load),
        .preset_fine   (preset_fine),
        .preset_coarse (preset_coarse),
        .bb_early      (bb_early),
        .bb_pol        (bb_pol),
        .roll_en       (1'b0),
        .equiv         (7'd112),
        .fine          (fine),
        .coarse        (coarse),
        .fine_rail     (fine_rail),
        .inj_en        (inj_en),
        .step_up       (),
        .step_down     (),
        .roll_up       (),
        .roll_down     ()
    );

    code_spread spread (
        .clk     (clk),
        .rst_n   (rst_n),
        .fine    (fine),
        .coarse  (coarse),
        .fine0   (fine0),
        .fine1   (fine1),
        .fine2   (fine2),
        .coarse0 (coarse0),
        .coarse1 (coarse1),
        .coarse2 (coarse2)
    );

endmodule

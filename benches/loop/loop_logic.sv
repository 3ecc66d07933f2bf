// ------------------------------------------------------------------------------
// loop_logic.sv    d_cosim top of the logic for the loop bench
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The Icarus shim of d_cosim passes each port as one 32-bit word, so no port
// is wider than 32 bits. The shim numbers the instance's nodes port by port
// in the order declared, each port MSB first, so the deck lists pins_out's
// nodes and then trim's. The bank codes, inj_en, locked and the sampler trim
// leave. The other controls are held by the deck, and the top reports any
// cycle in which the logic's own value differs from the held one.
module loop_logic #(
    parameter logic [2:0] PRESET_RATIO     = 3'd6,
    parameter logic [1:0] PRESET_BAND      = 2'd0,
    parameter logic [5:0] PRESET_COARSE    = 6'd23,
    parameter logic [7:0] PRESET_FINE      = 8'd95,
    parameter int         PRESET_TRIM_ZERO = 64,
    parameter int         PRESET_TRIM_ONE  = 64
) (
    input  logic [7:0]  pins_in,
    output logic [31:0] pins_out,
    output logic [6:0]  trim
);

    // ==========================================================================
    // Pins
    // ==========================================================================

    logic       clk, rst_n;
    logic       bb_early, bb_pol, fd_up, fd_beat, div_i, ref_selected;
    logic [5:0] fine0, fine1, fine2;
    logic [3:0] coarse0, coarse1, coarse2;
    logic       inj_en, locked;

    assign {clk, rst_n, bb_early, bb_pol, fd_up, fd_beat, div_i, ref_selected} = pins_in;

    assign pins_out = {fine0, fine1, fine2, coarse0, coarse1, coarse2, inj_en, locked};

    // ==========================================================================
    // Logic
    // ==========================================================================
    // No APB traffic and no request: the preset path alone starts the loop.

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        cal_done, cal_fail, req_refused;
    logic [3:0]  div_m;
    logic [1:0]  bias;
    logic        pd, sel_ring, out_en, park;

    tileclock_logic #(
        .PRESET_LOCK      (1'b1),
        .PRESET_RATIO     (PRESET_RATIO),
        .PRESET_BAND      (PRESET_BAND),
        .PRESET_COARSE    (PRESET_COARSE),
        .PRESET_FINE      (PRESET_FINE),
        .PRESET_TRIM_ZERO (PRESET_TRIM_ZERO),
        .PRESET_TRIM_ONE  (PRESET_TRIM_ONE)
    ) logic_core (
        .clk          (clk),
        .rst_n        (rst_n),
        .pm_ratio     (PRESET_RATIO),
        .pm_req       (1'b0),
        .psel         (1'b0),
        .penable      (1'b0),
        .pwrite       (1'b0),
        .paddr        (6'd0),
        .pwdata       (16'd0),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .fd_up        (fd_up),
        .fd_beat      (fd_beat),
        .bb_early     (bb_early),
        .bb_pol       (bb_pol),
        .div_i        (div_i),
        .ref_selected (ref_selected),
        .locked       (locked),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .req_refused  (req_refused),
        .coarse0      (coarse0),
        .coarse1      (coarse1),
        .coarse2      (coarse2),
        .fine0        (fine0),
        .fine1        (fine1),
        .fine2        (fine2),
        .div_m        (div_m),
        .inj_en       (inj_en),
        .bias         (bias),
        .pd           (pd),
        .sel_ring     (sel_ring),
        .out_en       (out_en),
        .park         (park),
        .trim         (trim)
    );

    // ==========================================================================
    // Run record
    // ==========================================================================
    // Lines start with "loop_logic:" and the bench reads them from the log.
    // State is read 1 ps after each rising edge, once the edge has moved it.
    // The shim drives every input from unknown to 0 at time 0, and reading
    // on an edge itself showed unknown state when a clock edge came in the
    // same instant as the reset.

`ifndef SYNTHESIS
    logic [2:0] mode_seen = 3'd7;
    logic       tracking_seen = 1'b0;
    logic       injecting_seen = 1'b0;
    logic       held_reported = 1'b0;
    logic [3:0] runs_seen [3] = '{4'd15, 4'd15, 4'd15};
    logic [6:0] trim_seen = 7'bx;

    initial
        $display("loop_logic: preset ratio %0d band %0d coarse %0d fine %0d trim %0d %0d",
                 PRESET_RATIO, PRESET_BAND, PRESET_COARSE, PRESET_FINE,
                 PRESET_TRIM_ZERO, PRESET_TRIM_ONE);

    always @(trim) begin
        if (trim !== trim_seen) begin
            $display("loop_logic: trim %0d at %0t ps", trim, $time);
            trim_seen = trim;
        end
    end

    always @(posedge clk) begin
        #1;
        if (logic_core.mode !== mode_seen) begin
            $display("loop_logic: mode %0d at %0t ps", logic_core.mode, $time);
            mode_seen = logic_core.mode;
        end
        if (logic_core.inject === 1'b1 && !injecting_seen) begin
            $display("loop_logic: inject at %0t ps", $time);
            injecting_seen = 1'b1;
        end
        if (logic_core.tracking === 1'b1 && !tracking_seen) begin
            $display("loop_logic: tracking at %0t ps", $time);
            tracking_seen = 1'b1;
        end
        if (logic_core.detect.rise_run !== runs_seen[0] || logic_core.detect.fall_run !== runs_seen[1]
                || logic_core.detect.pol_run !== runs_seen[2]) begin
            $display("loop_logic: window rise %0d fall %0d pol %0d at %0t ps", logic_core.detect.rise_run,
                     logic_core.detect.fall_run, logic_core.detect.pol_run, $time);
            runs_seen = '{logic_core.detect.rise_run, logic_core.detect.fall_run, logic_core.detect.pol_run};
        end
        if (!held_reported && (bias !== PRESET_BAND || div_m !== 4'd6 + {1'b0, PRESET_RATIO}
                || pd !== 1'b0 || park !== 1'b0 || out_en !== 1'b1)) begin
            $display("loop_logic: held control differs at %0t ps: bias %b div_m %0d pd %b park %b out_en %b",
                     $time, bias, div_m, pd, park, out_en);
            held_reported = 1'b1;
        end
    end

    always @(posedge locked) $display("loop_logic: locked at %0t ps", $time);
    always @(negedge inj_en) $display("loop_logic: inj_en low at %0t ps", $time);
    always @(posedge sel_ring) $display("loop_logic: sel_ring at %0t ps", $time);
`endif

endmodule

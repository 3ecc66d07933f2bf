// ------------------------------------------------------------------------------
// tileclock_logic.sv    tile clock control logic
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// With PRESET_LOCK set, reset enters the lock window of entry PRESET_RATIO
// at the preset band, codes and trims, with injection on from reset and no
// calibration. cal_done stays 0, so requests are refused until a
// calibration has run, started by CMD.recalibrate or by a failed or lost
// lock.
module tileclock_logic #(
    parameter logic       PRESET_LOCK      = 1'b0,
    parameter logic [2:0] PRESET_RATIO     = 3'd6,
    parameter logic [1:0] PRESET_BAND      = 2'd0,
    parameter logic [5:0] PRESET_COARSE    = 6'd23,
    parameter logic [7:0] PRESET_FINE      = 8'd95,
    parameter int         TRIM_BITS        = 7,
    parameter int         PRESET_TRIM_ZERO = 64,
    parameter int         PRESET_TRIM_ONE  = 64
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  pm_ratio,
    input  logic        pm_req,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        fd_up,
    input  logic        fd_beat,
    input  logic        bb_early,
    input  logic        bb_pol,
    input  logic        div_i,
    input  logic        ref_selected,

    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        req_refused,

    output logic [3:0]  coarse0,
    output logic [3:0]  coarse1,
    output logic [3:0]  coarse2,
    output logic [5:0]  fine0,
    output logic [5:0]  fine1,
    output logic [5:0]  fine2,
    output logic [3:0]  div_m,
    output logic        inj_en,
    output logic [1:0]  bias,
    output logic        pd,
    output logic        sel_ring,
    output logic        out_en,
    output logic        park,
    output logic [TRIM_BITS-1:0] trim
);

    // ==========================================================================
    // Reset and synchronisers
    // ==========================================================================

    logic reset_n;
    logic early_sync, pol_sync, up_sync, beat_sync, selected_sync;

    reset_sync reset_release (.clk(clk), .rst_n(rst_n), .reset_n(reset_n));

    sync_bit early_stage    (.clk(clk), .reset_n(reset_n), .in(bb_early),     .out(early_sync));
    sync_bit pol_stage      (.clk(clk), .reset_n(reset_n), .in(bb_pol),       .out(pol_sync));
    sync_bit up_stage       (.clk(clk), .reset_n(reset_n), .in(fd_up),        .out(up_sync));
    sync_bit beat_stage     (.clk(clk), .reset_n(reset_n), .in(fd_beat),      .out(beat_sync));
    sync_bit selected_stage (.clk(clk), .reset_n(reset_n), .in(ref_selected), .out(selected_sync));

    // ==========================================================================
    // Registers
    // ==========================================================================

    logic        enable, bypass, track_en, search_top;
    logic        recalibrate, clear_refused;
    logic        ratio_write;
    logic [2:0]  ratio_data;
    logic [2:0]  table_index;
    logic [15:0] status;
    logic [2:0]  ratio;
    logic [2:0]  mode;
    logic        rotation_ran;
    logic        clamped;
    logic [10:0] equiv;
    logic [6:0]  equiv_whole;
    logic [1:0]  temp_set;

    logic [6:0][1:0] bands;
    logic [6:0][5:0] coarses;
    logic [6:0][7:0] fines;
    logic [6:0][TRIM_BITS-1:0] trims_zero, trims_one;
    logic [3:0][11:0] top_counts, bottom_counts;
    logic [3:0][15:0] slopes;

    function automatic logic [15:0] packed_entry(input logic [1:0] band, input logic [5:0] coarse,
                                                 input logic [7:0] fine);
        return {band, coarse, fine};
    endfunction

    assign status = {6'd0, clamped, rotation_ran, selected_sync, req_refused, cal_fail, cal_done,
                     locked, mode};

    apb_regs registers (
        .clk           (clk),
        .reset_n       (reset_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .bypass        (bypass),
        .track_en      (track_en),
        .search_top    (search_top),
        .recalibrate   (recalibrate),
        .clear_refused (clear_refused),
        .ratio_write   (ratio_write),
        .ratio_data    (ratio_data),
        .table_index   (table_index),
        .status        (status),
        .ratio         (ratio),
        .active_entry  (packed_entry(bands[ratio], coarses[ratio], fines[ratio])),
        .table_entry   (table_index == 3'd7 ? 16'd0 :
                        packed_entry(bands[table_index], coarses[table_index], fines[table_index])),
        .equiv         (equiv),
        .temp_set      (temp_set),
        .band_top      (top_counts[table_index[1:0]]),
        .band_bottom   (bottom_counts[table_index[1:0]]),
        .detectors     ({up_sync, beat_sync, early_sync, pol_sync}),
        .table_trims   (table_index == 3'd7 ? 16'd0 :
                        {8'(trims_one[table_index]), 8'(trims_zero[table_index])}),
        .trim          (8'(trim))
    );

    // ==========================================================================
    // Divided cycles and lock
    // ==========================================================================

    logic [11:0] count;
    logic        exact_rise, exact_fall;
    logic        window_restart;
    logic        lock_ok, slip;

    cycle_count cycles (
        .clk        (clk),
        .rst_n      (rst_n),
        .reset_n    (reset_n),
        .div_i      (div_i),
        .count      (count),
        .exact_rise (exact_rise),
        .exact_fall (exact_fall)
    );

    lock_detect detect (
        .clk        (clk),
        .reset_n    (reset_n),
        .restart    (window_restart),
        .exact_rise (exact_rise),
        .exact_fall (exact_fall),
        .pol        (pol_sync),
        .beat       (beat_sync),
        .lock_ok    (lock_ok),
        .slip       (slip)
    );

    // ==========================================================================
    // Offset check
    // ==========================================================================

    logic [2:0]        entry;
    logic              rotation_start, rotation_done, rotation_busy;
    logic signed [8:0] rotation_steps;

    rotation_check rotation (
        .clk     (clk),
        .reset_n (reset_n),
        .start   (rotation_start),
        .early   (early_sync),
        .pol     (pol_sync),
        .ratio_n (5'd12 + {1'b0, entry, 1'b0}),
        .slope   (slopes[bands[entry]]),
        .busy    (rotation_busy),
        .done    (rotation_done),
        .steps   (rotation_steps)
    );

    // ==========================================================================
    // Tracking
    // ==========================================================================

    logic       tracker_load, inject, tracking, roll_en;
    logic [5:0] load_coarse, tracker_coarse;
    logic [7:0] load_fine, tracker_fine;
    logic       fine_rail;
    logic       step_up, step_down, roll_up, roll_down;
    logic       learn;
    logic [6:0] learned;
    logic       judge, decided, decision, trim_hold;
    logic [TRIM_BITS-1:0] trim_held;

    bb_track #(
        .FINE_RESET   (PRESET_FINE),
        .COARSE_RESET (PRESET_COARSE),
        .INJECT_RESET (PRESET_LOCK),
        .TRIM_BITS    (TRIM_BITS)
    ) tracker (
        .clk           (clk),
        .rst_n         (rst_n),
        .inject        (inject),
        .track_en      (tracking),
        .load          (tracker_load),
        .preset_fine   (load_fine),
        .preset_coarse (load_coarse),
        .bb_early      (bb_early),
        .bb_pol        (bb_pol),
        .roll_en       (roll_en),
        .equiv         (equiv_whole),
        .judge         (judge),
        .trim_zero     (trims_zero[entry]),
        .trim_one      (trims_one[entry]),
        .trim_hold     (trim_hold),
        .trim_held     (trim_held),
        .fine          (tracker_fine),
        .coarse        (tracker_coarse),
        .fine_rail     (fine_rail),
        .inj_en        (inj_en),
        .step_up       (step_up),
        .step_down     (step_down),
        .roll_up       (roll_up),
        .roll_down     (roll_down),
        .decided       (decided),
        .decision      (decision),
        .trim          (trim)
    );

    coarse_equiv equivalent (
        .clk         (clk),
        .reset_n     (reset_n),
        .learn       (learn),
        .learned     (learned),
        .enable      (mode == 3'd3 || mode == 3'd4),
        .step_up     (step_up),
        .step_down   (step_down),
        .roll_up     (roll_up),
        .roll_down   (roll_down),
        .equiv       (equiv),
        .equiv_whole (equiv_whole)
    );

    // ==========================================================================
    // Code table
    // ==========================================================================

    logic        end_write, end_top, ends_done, ends_ready;
    logic [1:0]  end_band;
    logic [11:0] end_count;
    logic [13:0] end_quarters;
    logic        row_write;
    logic [2:0]  row_index;
    logic [1:0]  row_band;
    logic        mirror, shadow_restart, shadow_en, clear_clamped;
    logic [2:0]  shadow_source;
    logic [6:0]  shadow_targets;
    logic        source_stored, shadow_up, shadow_down, shadow_idle, shadow_swept;
    logic signed [8:0] shadow_bump;
    logic        trim_write;
    logic [TRIM_BITS-1:0] trim_zero, trim_one;

    code_table #(
        .PRESET_LOCK      (PRESET_LOCK),
        .PRESET_RATIO     (PRESET_RATIO),
        .PRESET_BAND      (PRESET_BAND),
        .PRESET_COARSE    (PRESET_COARSE),
        .PRESET_FINE      (PRESET_FINE),
        .TRIM_BITS        (TRIM_BITS),
        .PRESET_TRIM_ZERO (PRESET_TRIM_ZERO),
        .PRESET_TRIM_ONE  (PRESET_TRIM_ONE)
    ) codes (
        .clk            (clk),
        .reset_n        (reset_n),
        .end_write      (end_write),
        .end_band       (end_band),
        .end_top        (end_top),
        .end_count      (end_count),
        .end_quarters   (end_quarters),
        .ends_done      (ends_done),
        .ends_ready     (ends_ready),
        .top_counts     (top_counts),
        .bottom_counts  (bottom_counts),
        .slopes         (slopes),
        .temp_set       (temp_set),
        .row_write      (row_write),
        .row_index      (row_index),
        .row_band       (row_band),
        .row_coarse     (6'd0),
        .row_fine       (8'd0),
        .trim_write     (trim_write),
        .trim_index     (entry),
        .trim_zero      (trim_zero),
        .trim_one       (trim_one),
        .active         (entry),
        .mirror         (mirror),
        .active_coarse  (tracker_coarse),
        .active_fine    (tracker_fine),
        .source         (shadow_source),
        .source_stored  (source_stored),
        .targets        (shadow_targets),
        .shadow_restart (shadow_restart),
        .shadow_en      (shadow_en),
        .step_up        (shadow_up),
        .step_down      (shadow_down),
        .bump           (shadow_bump),
        .shadow_idle    (shadow_idle),
        .shadow_swept   (shadow_swept),
        .equiv          (equiv),
        .clear_clamped  (clear_clamped),
        .bands          (bands),
        .coarses        (coarses),
        .fines          (fines),
        .trims_zero     (trims_zero),
        .trims_one      (trims_one),
        .clamped        (clamped)
    );

    // ==========================================================================
    // Sequencer
    // ==========================================================================

    logic [1:0] bias_next;
    logic [3:0] div_next;

    sequencer #(
        .PRESET_LOCK   (PRESET_LOCK),
        .PRESET_RATIO  (PRESET_RATIO),
        .PRESET_BAND   (PRESET_BAND),
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE),
        .TRIM_BITS     (TRIM_BITS)
    ) control (
        .clk            (clk),
        .reset_n        (reset_n),
        .enable         (enable),
        .bypass         (bypass),
        .track_en       (track_en),
        .search_top     (search_top),
        .recalibrate    (recalibrate),
        .clear_refused  (clear_refused),
        .request        (pm_req || ratio_write),
        .request_ratio  (pm_req ? pm_ratio : ratio_data),
        .present_ratio  (pm_ratio),
        .ref_selected   (selected_sync),
        .count          (count),
        .lock_ok        (lock_ok),
        .slip           (slip),
        .pol            (pol_sync),
        .window_restart (window_restart),
        .rotation_start (rotation_start),
        .rotation_done  (rotation_done),
        .rotation_steps (rotation_steps),
        .tracker_load   (tracker_load),
        .load_coarse    (load_coarse),
        .load_fine      (load_fine),
        .inject         (inject),
        .tracking       (tracking),
        .roll_en        (roll_en),
        .tracker_coarse (tracker_coarse),
        .tracker_fine   (tracker_fine),
        .step_up        (step_up),
        .step_down      (step_down),
        .judge          (judge),
        .decided        (decided),
        .decision       (decision),
        .trim_hold      (trim_hold),
        .trim_held      (trim_held),
        .trim_write     (trim_write),
        .trim_zero      (trim_zero),
        .trim_one       (trim_one),
        .end_write      (end_write),
        .end_band       (end_band),
        .end_top        (end_top),
        .end_count      (end_count),
        .end_quarters   (end_quarters),
        .ends_done      (ends_done),
        .ends_ready     (ends_ready),
        .top_counts     (top_counts),
        .bottom_counts  (bottom_counts),
        .row_write      (row_write),
        .row_index      (row_index),
        .row_band       (row_band),
        .entry          (entry),
        .mirror         (mirror),
        .shadow_restart (shadow_restart),
        .shadow_en      (shadow_en),
        .shadow_source  (shadow_source),
        .source_stored  (source_stored),
        .shadow_targets (shadow_targets),
        .shadow_up      (shadow_up),
        .shadow_down    (shadow_down),
        .shadow_bump    (shadow_bump),
        .shadow_idle    (shadow_idle),
        .shadow_swept   (shadow_swept),
        .clear_clamped  (clear_clamped),
        .bands          (bands),
        .coarses        (coarses),
        .fines          (fines),
        .learn          (learn),
        .learned        (learned),
        .equiv_whole    (equiv_whole),
        .bias           (bias_next),
        .div_m          (div_next),
        .pd             (pd),
        .park           (park),
        .sel_ring       (sel_ring),
        .out_en         (out_en),
        .locked         (locked),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .req_refused    (req_refused),
        .rotation_ran   (rotation_ran),
        .mode           (mode),
        .ratio          (ratio)
    );

    // ==========================================================================
    // Bank codes, band and modulus
    // ==========================================================================
    // All of them leave flops on the same rising edge, the one that fires
    // the injection.

    code_spread #(
        .FINE_RESET   (PRESET_FINE),
        .COARSE_RESET (PRESET_COARSE)
    ) spread (
        .clk     (clk),
        .rst_n   (reset_n),
        .fine    (tracker_fine),
        .coarse  (tracker_coarse),
        .fine0   (fine0),
        .fine1   (fine1),
        .fine2   (fine2),
        .coarse0 (coarse0),
        .coarse1 (coarse1),
        .coarse2 (coarse2)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias  <= PRESET_LOCK ? PRESET_BAND : 2'd0;
            div_m <= PRESET_LOCK ? 4'd6 + {1'b0, PRESET_RATIO} : 4'd12;
        end else begin
            bias  <= bias_next;
            div_m <= div_next;
        end
    end

endmodule

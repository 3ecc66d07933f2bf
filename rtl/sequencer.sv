// ------------------------------------------------------------------------------
// sequencer.sv    start-up, band search, relock and power sequencing
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer #(
    parameter int         COUNT_CYCLES  = 768,
    parameter int         COUNT_SETTLE  = 10,
    parameter int         DWELL_CYCLES  = 256,
    parameter int         DWELL_LIMIT   = 2048,
    parameter logic       PRESET_LOCK   = 1'b0,
    parameter logic [2:0] PRESET_RATIO  = 3'd6,
    parameter logic [1:0] PRESET_BAND   = 2'd0,
    parameter logic [5:0] PRESET_COARSE = 6'd23,
    parameter logic [7:0] PRESET_FINE   = 8'd95,
    parameter int         TRIM_BITS     = 7
) (
    input  logic              clk,
    input  logic              reset_n,

    input  logic              enable,
    input  logic              bypass,
    input  logic              track_en,
    input  logic              search_top,
    input  logic              recalibrate,
    input  logic              clear_refused,
    input  logic              request,
    input  logic [2:0]        request_ratio,
    input  logic [2:0]        present_ratio,
    input  logic              ref_selected,

    input  logic [11:0]       count,
    input  logic              lock_ok,
    input  logic              slip,
    input  logic              pol,
    output logic              window_restart,

    output logic              rotation_start,
    input  logic              rotation_done,
    input  logic signed [8:0] rotation_steps,

    output logic              tracker_load,
    output logic [5:0]        load_coarse,
    output logic [7:0]        load_fine,
    output logic              inject,
    output logic              tracking,
    output logic              roll_en,
    input  logic [5:0]        tracker_coarse,
    input  logic [7:0]        tracker_fine,
    input  logic              step_up,
    input  logic              step_down,
    output logic              judge,
    input  logic              decided,
    input  logic              decision,
    output logic              trim_hold,
    output logic [TRIM_BITS-1:0] trim_held,
    output logic              trim_write,
    output logic [TRIM_BITS-1:0] trim_zero,
    output logic [TRIM_BITS-1:0] trim_one,

    output logic              end_write,
    output logic [1:0]        end_band,
    output logic              end_top,
    output logic [11:0]       end_count,
    output logic [13:0]       end_quarters,
    output logic              ends_done,
    input  logic              ends_ready,
    input  logic [3:0][11:0]  top_counts,
    input  logic [3:0][11:0]  bottom_counts,

    output logic              row_write,
    output logic [2:0]        row_index,
    output logic [1:0]        row_band,
    output logic [2:0]        entry,
    output logic              mirror,
    output logic              shadow_restart,
    output logic              shadow_en,
    output logic [2:0]        shadow_source,
    output logic              source_stored,
    output logic [6:0]        shadow_targets,
    output logic              shadow_up,
    output logic              shadow_down,
    output logic signed [8:0] shadow_bump,
    input  logic              shadow_idle,
    input  logic              shadow_swept,
    output logic              clear_clamped,
    input  logic [6:0][1:0]   bands,
    input  logic [6:0][5:0]   coarses,
    input  logic [6:0][7:0]   fines,

    output logic              learn,
    output logic [6:0]        learned,
    input  logic [6:0]        equiv_whole,

    output logic [1:0]        bias,
    output logic [3:0]        div_m,
    output logic              pd,
    output logic              park,
    output logic              sel_ring,
    output logic              out_en,
    output logic              locked,
    output logic              cal_done,
    output logic              cal_fail,
    output logic              req_refused,
    output logic              rotation_ran,
    output logic [2:0]        mode,
    output logic [2:0]        ratio
);

    // ==========================================================================
    // Design constants
    // ==========================================================================
    // Counts are taken with div_m = 12 over COUNT_CYCLES reference cycles, so
    // one count is 7.8125 MHz of ring frequency and ratio N's target is 32 N.
    // Band bounds are held in counts x 1024.

    localparam int  X_STEP = 112;
    localparam int  X_END  = X_STEP * 45 + 189;

    // slowest corner's top at 110 C: 6.313 5.637 4.971 4.216 GHz
    function automatic logic [23:0] top_slow_hot(input logic [1:0] band);
        case (band)
            2'd0:    return 24'd827458;
            2'd1:    return 24'd738853;
            2'd2:    return 24'd651559;
            default: return 24'd552600;
        endcase
    endfunction

    // fastest corner's bottom at -20 C: 4.425 3.789 3.189 2.560 GHz
    function automatic logic [23:0] bottom_fast_cold(input logic [1:0] band);
        case (band)
            2'd0:    return 24'd579994;
            2'd1:    return 24'd496632;
            2'd2:    return 24'd417989;
            default: return 24'd335544;
        endcase
    endfunction

    // 8 fine steps of 2.0 MHz (f / 6 GHz)^2 plus 20 MHz
    function automatic logic [23:0] margin(input logic [2:0] index);
        case (index)
            3'd0:    return 24'd3146;
            3'd1:    return 24'd3335;
            3'd2:    return 24'd3554;
            3'd3:    return 24'd3801;
            3'd4:    return 24'd4078;
            3'd5:    return 24'd4384;
            default: return 24'd4719;
        endcase
    endfunction

    // measured top / 1.20 and bottom x 1.28, x 1024
    localparam logic [11:0] HOT_SCALE  = 12'd853;
    localparam logic [11:0] COLD_SCALE = 12'd1311;

    localparam int LOCK_RESTART  = 4;
    localparam int LOCK_TIMEOUT  = 40;
    localparam int LOCK_GRACE    = 8;
    localparam int ROTATE_DELAY  = 3;
    localparam int PARK_TIMEOUT  = 64;
    localparam int WAKE_CYCLES   = 16;
    localparam int PARK_DELAY    = 12;
    localparam int SEARCH_LIMIT  = 8;
    localparam int ROTATE_LIMIT  = 3;
    localparam int RETUNE_PROBES   = 3;
    localparam int RETUNE_SEARCHES = 8;
    localparam int ROUND_LIMIT     = 4;
    localparam int ROUGH_DWELL     = 8;
    localparam int EDGE_DWELL      = 32;
    localparam int PASS_DWELL      = 2;
    localparam int EDGE_BACKOFF    = 3;
    localparam int HOP_CYCLES      = 5;
    localparam int HOP_LIMIT       = 4;
    localparam int CENTRE_LIMIT    = 4;
    localparam int JUDGE_SETTLE    = 8;

    typedef enum logic [4:0] {
        OFF, WAKE, LEAVE, ENDS, SLOPES, SELECT,
        SEARCH_START, SEARCH_DIVIDE, SEARCH_COUNT,
        LOCK_LOAD, LOCK_SETTLE, LOCK_WINDOW, ROTATE, ROTATE_APPLY,
        DWELL, LEARN_JUMP, LEARN_DWELL, FINISH, FINISH_LOAD,
        LOCKED, PARK_SELECT, FAILED,
        CENTRE_START, CENTRE_RETURN, CENTRE_SCAN, CENTRE_WALK, CENTRE_JUDGE,
        CENTRE_HOP, CENTRE_STORE
    } state_t;

    state_t       state;
    logic         calibrating;
    logic         table_restart;
    logic [15:0]  timer;
    logic         fresh_lock;

    function automatic logic [4:0] ratio_n(input logic [2:0] index);
        return 5'd12 + {1'b0, index, 1'b0};
    endfunction

    function automatic logic [11:0] target_count(input logic [2:0] index);
        return {2'b00, ratio_n(index), 5'd0};
    endfunction

    // ==========================================================================
    // Count window
    // ==========================================================================
    // A window starts COUNT_SETTLE cycles after the code is set, which covers
    // the 5 ns code settling, the divider's modulus change and the
    // synchroniser.
    //
    // A band's bottom is counted over END_WINDOWS windows. Its count of 215
    // to 570 sets the band's slope, and one count there moves the slope by
    // up to 0.8%, which the shadow update carries into every stored entry
    // over a ramp.

    localparam int END_WINDOWS = 4;

    logic        window_start;
    logic        window_busy;
    logic        window_done;
    logic        window_long;
    logic [12:0] window_timer;
    logic [12:0] window_length;
    logic [11:0] window_first;
    logic [11:0] window_result;

    assign window_length = window_long ? 13'(END_WINDOWS * COUNT_CYCLES) :
                           calibrating ? 13'(COUNT_CYCLES) : 13'(COUNT_CYCLES / 2);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_busy   <= 1'b0;
            window_done   <= 1'b0;
            window_timer  <= '0;
            window_first  <= '0;
            window_result <= '0;
        end else begin
            window_done <= 1'b0;
            if (window_start) begin
                window_busy  <= 1'b1;
                window_timer <= '0;
            end else if (window_busy) begin
                window_timer <= window_timer + 13'd1;
                if (window_timer == 13'(COUNT_SETTLE))
                    window_first <= count;
                if (window_timer == 13'(COUNT_SETTLE) + window_length) begin
                    window_result <= count - window_first;
                    window_busy   <= 1'b0;
                    window_done   <= 1'b1;
                end
            end
        end
    end

    // ==========================================================================
    // Band choice
    // ==========================================================================
    // Over the temperature ramp a band's top can fall to its measured top /
    // 1.20 but not below the slowest corner's hot top, and its bottom can
    // rise to its measured bottom x 1.28 but not above the fastest corner's
    // cold bottom. A band serves ratio N if 32 N lies inside both bounds by
    // the margin, and the band with the larger smaller margin wins.

    logic [2:0]         select_ratio;
    logic [1:0]         select_band;
    logic               select_serves;
    logic signed [24:0] select_score;
    logic [6:0]         select_found;
    logic [6:0][1:0]    select_best;
    logic [6:0][24:0]   select_best_score;

    always_comb begin
        logic [23:0]        hot, cold, goal;
        logic signed [24:0] upper, lower;
        hot    = 24'(top_counts[select_band]) * 24'(HOT_SCALE);
        cold   = 24'(bottom_counts[select_band]) * 24'(COLD_SCALE);
        if (hot < top_slow_hot(select_band))      hot  = top_slow_hot(select_band);
        if (cold > bottom_fast_cold(select_band)) cold = bottom_fast_cold(select_band);
        goal   = 24'(target_count(select_ratio)) << 10;
        upper  = $signed({1'b0, hot}) - $signed({1'b0, goal}) - $signed({1'b0, margin(select_ratio)});
        lower  = $signed({1'b0, goal}) - $signed({1'b0, cold}) - $signed({1'b0, margin(select_ratio)});
        select_serves = upper >= 0 && lower >= 0 &&
                        top_counts[select_band] > target_count(select_ratio) + 12'd1 &&
                        bottom_counts[select_band] + 12'd1 < target_count(select_ratio);
        select_score  = (upper < lower) ? upper : lower;
    end

    // ==========================================================================
    // Code search
    // ==========================================================================
    // 1/f is close to linear in x = 112 C + F, so the next code is read off
    // the chord between the nearest fast and slow points measured so far
    // (the band ends at first), each as a count:
    //   x = x_fast + (x_slow - x_fast) (c_fast - t) c_slow / ((c_fast - c_slow) t)
    // The search ends once the count is within one of the target. The
    // product by c_slow is formed by shift and add over 12 cycles, beside a
    // count window of 768.
    //
    // A search after a loss of lock counts over half the window, because the
    // offset check that follows resolves 42 MHz, and starts again from the
    // band ends after three probes or a count outside its bracket, because a
    // disturbance that ends during the search leaves its points stale. It
    // gives up only after eight such searches.

    logic [12:0] fast_x, slow_x, probe_x;
    logic [11:0] fast_count, slow_count;
    logic [3:0]  probes;
    logic        search_go, search_done, search_busy;
    logic        chord_start, chord_busy;
    logic [3:0]  chord_step;
    logic [24:0] chord_span;
    logic [11:0] chord_bits;
    logic [39:0] chord_product;
    logic [13:0] search_step;
    logic [39:0] search_numerator;
    logic [23:0] search_denominator;
    logic [11:0] target;

    assign target             = calibrating ? target_count(entry) : target_count(entry) >> 1;
    assign search_numerator   = chord_product;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            chord_busy    <= 1'b0;
            chord_step    <= '0;
            chord_span    <= '0;
            chord_bits    <= '0;
            chord_product <= '0;
            search_go     <= 1'b0;
        end else begin
            search_go <= 1'b0;
            if (chord_start) begin
                chord_busy    <= 1'b1;
                chord_step    <= '0;
                chord_span    <= 25'(slow_x - fast_x) * 25'(fast_count - target);
                chord_bits    <= slow_count;
                chord_product <= '0;
            end else if (chord_busy) begin
                chord_product <= (chord_product << 1) + (chord_bits[11] ? 40'(chord_span) : 40'd0);
                chord_bits    <= chord_bits << 1;
                chord_step    <= chord_step + 4'd1;
                if (chord_step == 4'd11) begin
                    chord_busy <= 1'b0;
                    search_go  <= 1'b1;
                end
            end
        end
    end
    assign search_denominator = 24'(fast_count - slow_count) * 24'(target);

    divider #(
        .NUM_WIDTH (40),
        .DEN_WIDTH (24),
        .QUO_WIDTH (14)
    ) search_divide (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (search_go),
        .numerator   (search_numerator),
        .denominator (search_denominator),
        .busy        (search_busy),
        .done        (search_done),
        .quotient    (search_step)
    );

    // code nearest x with F near the middle of its range
    function automatic logic [13:0] code_of(input logic [12:0] x);
        logic [5:0]  coarse;
        logic [32:0] scaled;
        logic [12:0] rest;
        scaled = (x > 13'd39) ? 33'(x - 13'd39) * 33'd9363 : 33'd0;
        coarse = ((scaled >> 20) > 33'd45) ? 6'd45 : 6'(scaled >> 20);
        rest   = x - 13'(coarse) * 13'(X_STEP);
        if (x < 13'(coarse) * 13'(X_STEP)) rest = 13'd0;
        if (rest > 13'd189) rest = 13'd189;
        return {coarse, 8'(rest)};
    endfunction

    // next probe strictly inside the bracket
    logic [13:0] chord_x;
    logic [12:0] next_x;

    assign chord_x = 14'(fast_x) + search_step;
    assign next_x  = (chord_x >= 14'(slow_x)) ? slow_x - 13'd1 :
                     (chord_x <= 14'(fast_x)) ? fast_x + 13'd1 : 13'(chord_x);

    // ==========================================================================
    // Offset correction
    // ==========================================================================
    // F past either end rolls C by one with the learned equivalent.

    logic [5:0]  corrected_coarse;
    logic [7:0]  corrected_fine;

    always_comb begin
        logic signed [9:0] moved;
        moved            = $signed({2'b00, tracker_fine}) + 10'(rotation_steps);
        corrected_coarse = tracker_coarse;
        if (moved > 10'sd189) begin
            if (tracker_coarse != 6'd45) begin
                corrected_coarse = tracker_coarse + 6'd1;
                moved            = moved - $signed({3'b000, equiv_whole});
            end
            if (moved > 10'sd189) moved = 10'sd189;
        end else if (moved < 10'sd0) begin
            if (tracker_coarse != 6'd0) begin
                corrected_coarse = tracker_coarse - 6'd1;
                moved            = moved + $signed({3'b000, equiv_whole});
            end
            if (moved < 10'sd0) moved = 10'sd0;
        end
        corrected_fine = 8'(moved);
    end

    // ==========================================================================
    // Centring
    // ==========================================================================
    // Offsets count fine steps from the code the dwell ended on, and an
    // offset past either end of F rolls C by one with the learned
    // equivalent. A scan that would need a second roll fails calibration.

    typedef enum logic [2:0] {
        ROUGH_UP, ROUGH_DOWN, FINE_UP, FINE_DOWN, TRIM_FIRST, TRIM_SECOND, RECHECK
    } centre_step_t;

    centre_step_t      centre_step;
    logic [5:0]        base_coarse;
    logic [7:0]        base_fine;
    logic signed [8:0] offset, scan_start, walk_target;
    logic signed [8:0] rough_up, rough_down, edge_up, edge_down, middle;
    logic              scan_up, scan_rough, middle_odd, second_code;
    logic              pol_armed, pol_first;
    logic [1:0]        hops, restarts;
    logic [2:0]        rounds;
    logic [TRIM_BITS-1:0] trim_code_one, trim_first, trim_second, trim_combined;
    logic [5:0]        middle_coarse;
    logic [7:0]        middle_fine;
    logic              passing, moved;
    logic [5:0]        offset_coarse;
    logic [7:0]        offset_fine;
    logic              offset_bad;
    logic signed [9:0] edge_sum;
    logic signed [8:0] edge_shift;
    logic [5:0]        scan_dwell;
    logic [3:0]        hop_cycles;

    always_comb begin
        logic signed [10:0] moved_fine;
        moved_fine    = $signed({3'b000, base_fine}) + 11'(offset);
        offset_coarse = base_coarse;
        if (moved_fine > 11'sd189 && base_coarse != 6'd45) begin
            offset_coarse = base_coarse + 6'd1;
            moved_fine    = moved_fine - $signed({4'd0, equiv_whole});
        end else if (moved_fine < 11'sd0 && base_coarse != 6'd0) begin
            offset_coarse = base_coarse - 6'd1;
            moved_fine    = moved_fine + $signed({4'd0, equiv_whole});
        end
        offset_bad  = moved_fine > 11'sd189 || moved_fine < 11'sd0;
        offset_fine = offset_bad ? base_fine : 8'(moved_fine);
    end

    assign passing    = scan_up ? offset < scan_start : offset > scan_start;
    assign scan_dwell = passing ? 6'(PASS_DWELL) : scan_rough ? 6'(ROUGH_DWELL) : 6'(EDGE_DWELL);
    assign moved      = pol != pol_armed || slip;
    assign edge_sum   = 10'(edge_up) + 10'(offset);
    assign edge_shift = offset - edge_up;

    // a hop that came back tries a cycle less, then one more
    assign hop_cycles = (hops == 2'd1) ? 4'(HOP_CYCLES - 1) :
                        (hops == 2'd2) ? 4'(HOP_CYCLES + 1) : 4'(HOP_CYCLES);

    logic                 trim_start, trim_done, trim_fail, trim_busy;
    logic [TRIM_BITS-1:0] trim_now, trim_found;
    logic [TRIM_BITS:0]   trim_sum;

    trim_search #(
        .TRIM_BITS (TRIM_BITS)
    ) trimmer (
        .clk      (clk),
        .reset_n  (reset_n),
        .start    (trim_start),
        .decided  (decided),
        .decision (decision),
        .busy     (trim_busy),
        .done     (trim_done),
        .fail     (trim_fail),
        .trim     (trim_now),
        .result   (trim_found)
    );

    // mean of the two codes' trims, rounded
    assign trim_sum      = {1'b0, trim_code_one} + {1'b0, trim_found} + 1'b1;
    assign trim_combined = middle_odd ? TRIM_BITS'(trim_sum >> 1) : trim_found;

    // ==========================================================================
    // Table during calibration
    // ==========================================================================
    // Calibrated rows follow temperature while later rows calibrate. Every
    // check of the first edge gives the middle of the lock range now, the
    // middle just found plus the edge's shift, and each check after the
    // first of a row passes its move since the last one to the shadow
    // update as a bump, in the row's own fine steps. From the store of a row
    // until the first check of the next (search, relock, dwell and the first
    // round of centring) no move is measured, so the stored row stays the
    // source and steps at the rate that its own checks measured, spread
    // evenly over the cycles. Neither the dwell's code nor its tracking
    // steps are used, because the dwell ends on the null, which can lie two
    // steps from the middle. An edge shift of one step is a scan's
    // resolution and is ignored.

    logic [2:0]         source_index;
    logic               stored_source, switching, referenced, rate_running;
    logic [6:0]         calibrated;
    logic [5:0]         reference_coarse;
    logic [7:0]         reference_fine;
    logic signed [8:0]  held, centre_shift, centre_offset;
    logic signed [9:0]  move_steps;
    logic signed [8:0]  move;
    logic               move_now, first_now, switch_now, virtual_step, rate_run;
    logic [5:0]         centre_coarse;
    logic [7:0]         centre_fine;
    logic signed [9:0]  rate_sum;
    logic [7:0]         rate_steps;
    logic               rate_down;
    logic [15:0]        rate_timer, rate_cycles;
    logic [16:0]        rate_count, rate_next;

    assign centre_shift  = (edge_shift > 9'sd1 || edge_shift < -9'sd1) ? edge_shift : 9'sd0;
    assign centre_offset = middle + centre_shift;

    always_comb begin
        logic signed [10:0] fine_now;
        logic signed [6:0]  coarse_change;
        fine_now      = $signed({3'b000, base_fine}) + 11'(centre_offset);
        centre_coarse = base_coarse;
        if (fine_now > 11'sd189 && base_coarse != 6'd45) begin
            centre_coarse = base_coarse + 6'd1;
            fine_now      = fine_now - $signed({4'd0, equiv_whole});
        end else if (fine_now < 11'sd0 && base_coarse != 6'd0) begin
            centre_coarse = base_coarse - 6'd1;
            fine_now      = fine_now + $signed({4'd0, equiv_whole});
        end
        centre_fine = (fine_now > 11'sd189) ? 8'd189 : (fine_now < 11'sd0) ? 8'd0 : 8'(fine_now);

        // fine steps from the reference, across at most two coarse steps
        coarse_change = $signed({1'b0, centre_coarse}) - $signed({1'b0, reference_coarse});
        move_steps    = $signed({2'b00, centre_fine}) - $signed({2'b00, reference_fine});
        if (coarse_change > 7'sd0)      move_steps = move_steps + $signed({3'b000, equiv_whole});
        else if (coarse_change < 7'sd0) move_steps = move_steps - $signed({3'b000, equiv_whole});
        if (coarse_change > 7'sd1)      move_steps = move_steps + $signed({3'b000, equiv_whole});
        else if (coarse_change < -7'sd1) move_steps = move_steps - $signed({3'b000, equiv_whole});

        if (move_steps > 10'sd255)        move = 9'sd255;
        else if (move_steps < -10'sd255)  move = -9'sd255;
        else                              move = 9'(move_steps);
    end

    assign move_now   = state == CENTRE_SCAN && moved && centre_step == RECHECK && referenced;
    assign first_now  = state == CENTRE_SCAN && moved && centre_step == RECHECK && !referenced;
    assign switch_now = switching && shadow_idle;

    // evenly spread steps at the stored source's rate
    assign rate_run     = calibrating && stored_source && !switching &&
                          rate_steps != 8'd0 && rate_cycles != 16'd0;
    assign rate_next    = rate_count + 17'(rate_steps);
    assign virtual_step = rate_run && rate_next >= {1'b0, rate_cycles};

    assign shadow_restart = table_restart || switch_now;
    assign shadow_source  = calibrating ? source_index : entry;
    assign source_stored  = calibrating && stored_source;
    assign shadow_targets = calibrating ? calibrated : 7'h7f;
    assign shadow_up      = calibrating ? virtual_step && !rate_down : step_up;
    assign shadow_down    = calibrating ? virtual_step && rate_down : step_down;
    assign shadow_bump    = switch_now ? held + (move_now ? move : 9'sd0) :
                            (move_now && !switching) ? move : 9'sd0;

    assign judge     = state == CENTRE_JUDGE;
    assign trim_hold = state == CENTRE_JUDGE;
    assign trim_held = trim_now;
    assign trim_zero = pol_first ? trim_second : trim_first;
    assign trim_one  = pol_first ? trim_first : trim_second;

    // ==========================================================================
    // Requests
    // ==========================================================================
    // A request is judged in the cycle it arrives. Only a calibrated tile
    // outside calibration takes one, and a refused one changes nothing but
    // req_refused.

    logic serving;
    logic accept;
    logic refuse;

    assign serving = cal_done && !cal_fail && !calibrating &&
                     (state == LOCKED || state == LOCK_LOAD || state == LOCK_SETTLE ||
                      state == LOCK_WINDOW || state == ROTATE || state == ROTATE_APPLY ||
                      state == LEAVE || state == SEARCH_START || state == SEARCH_DIVIDE ||
                      state == SEARCH_COUNT);
    assign accept  = request && request_ratio != 3'd7 && serving && enable;
    assign refuse  = request && !accept;

    // ==========================================================================
    // Sequence
    // ==========================================================================

    logic [1:0]  lock_band;
    logic [5:0]  lock_coarse;
    logic [7:0]  lock_fine;
    logic [2:0]  end_index;
    logic [4:0]  select_step;
    logic [1:0]  attempts;
    logic        learned_done;
    logic        learn_upward;
    logic [7:0]  learn_from;
    logic        leave_to_search;
    logic [7:0]  span;
    logic        seen_up;
    logic        seen_down;
    logic [2:0]  searches;
    logic [1:0]  load_band;
    logic [3:0]  load_div;

    logic [1:0] end_band_now;
    logic       end_bottom_now;

    assign end_band_now   = end_index[2:1];
    assign end_bottom_now = end_index[0] ^ search_top;
    assign window_long    = state == ENDS && end_bottom_now;

    always_comb begin
        tracker_load   = 1'b0;
        load_coarse    = lock_coarse;
        load_fine      = lock_fine;
        load_band      = lock_band;
        load_div       = 4'd6 + {1'b0, entry};
        case (state)
            WAKE, ENDS, SLOPES, SELECT: begin
                tracker_load = 1'b1;
                load_band    = end_band_now;
                load_div     = 4'd12;
                if (end_bottom_now) begin
                    load_coarse = 6'd45;
                    load_fine   = 8'd189;
                end else begin
                    load_coarse = 6'd0;
                    load_fine   = 8'd0;
                end
            end
            SEARCH_START, SEARCH_DIVIDE, SEARCH_COUNT: begin
                tracker_load = 1'b1;
                load_band    = bands[entry];
                load_div     = 4'd12;
                {load_coarse, load_fine} = code_of(probe_x);
            end
            LOCK_LOAD, LEARN_JUMP: tracker_load = 1'b1;
            CENTRE_RETURN, CENTRE_SCAN, CENTRE_WALK, CENTRE_HOP, CENTRE_STORE: begin
                tracker_load = 1'b1;
                load_coarse  = offset_coarse;
                load_fine    = offset_fine;
            end
            default: ;
        endcase
    end

    assign span = learn_upward ? learn_from - tracker_fine : tracker_fine - learn_from;

    assign inject    = state == LOCK_WINDOW || state == DWELL || state == LEARN_JUMP ||
                       state == LEARN_DWELL || state == LOCKED || state == CENTRE_START ||
                       state == CENTRE_RETURN || state == CENTRE_SCAN || state == CENTRE_WALK ||
                       state == CENTRE_JUDGE || state == CENTRE_STORE ||
                       (state == CENTRE_HOP && timer < 16'd3);
    assign tracking  = state == DWELL || state == LEARN_DWELL || (state == LOCKED && track_en);
    assign roll_en   = 1'b1;
    assign mirror    = state == LOCK_SETTLE || state == LOCK_WINDOW || state == ROTATE ||
                       state == ROTATE_APPLY || state == DWELL || state == LEARN_DWELL ||
                       state == LOCKED || (state == CENTRE_STORE && timer == 16'd1);
    // Steps before the tracker first turns back after a load take out the
    // entry's own residual, not temperature, so other entries ignore them.
    assign shadow_en = calibrating ? !(state == OFF || state == WAKE || state == LEAVE || state == ENDS ||
                                       state == SLOPES || state == SELECT || state == FAILED ||
                                       state == PARK_SELECT)
                                   : state == LOCKED && seen_up && seen_down;
    assign window_restart = !((state == LOCK_WINDOW || state == CENTRE_RETURN) &&
                              timer >= 16'(LOCK_RESTART)) &&
                            !(state == DWELL || state == LEARN_JUMP || state == LEARN_DWELL ||
                              state == LOCKED || state == CENTRE_START || state == CENTRE_SCAN ||
                              state == CENTRE_WALK || state == CENTRE_JUDGE || state == CENTRE_HOP ||
                              state == CENTRE_STORE);

    // codes and modulus move on the edge after the load, with the tracker
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias  <= PRESET_LOCK ? PRESET_BAND : 2'd0;
            div_m <= PRESET_LOCK ? 4'd6 + {1'b0, PRESET_RATIO} : 4'd12;
        end else if (tracker_load) begin
            bias  <= load_band;
            div_m <= load_div;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        logic lose_now, fail_now;
        lose_now = 1'b0;
        fail_now = 1'b0;
        if (!reset_n) begin
            state           <= PRESET_LOCK ? LOCK_WINDOW : WAKE;
            calibrating     <= !PRESET_LOCK;
            timer           <= '0;
            fresh_lock      <= 1'b0;
            entry           <= PRESET_LOCK ? PRESET_RATIO : 3'd0;
            ratio           <= PRESET_LOCK ? PRESET_RATIO : 3'd0;
            lock_band       <= PRESET_LOCK ? PRESET_BAND : 2'd0;
            lock_coarse     <= PRESET_LOCK ? PRESET_COARSE : 6'd0;
            lock_fine       <= PRESET_LOCK ? PRESET_FINE : 8'd0;
            end_index       <= '0;
            select_step     <= '0;
            select_ratio    <= '0;
            select_band     <= '0;
            select_found    <= '0;
            select_best     <= '0;
            select_best_score <= '0;
            fast_x          <= '0;
            slow_x          <= '0;
            probe_x         <= '0;
            fast_count      <= '0;
            slow_count      <= '0;
            probes          <= '0;
            attempts        <= '0;
            learned_done    <= 1'b0;
            learn_upward    <= 1'b0;
            learn_from      <= '0;
            leave_to_search <= 1'b0;
            seen_up         <= 1'b0;
            seen_down       <= 1'b0;
            searches        <= '0;
            window_start    <= 1'b0;
            chord_start     <= 1'b0;
            rotation_start  <= 1'b0;
            end_write       <= 1'b0;
            end_band        <= '0;
            end_top         <= 1'b0;
            end_count       <= '0;
            end_quarters    <= '0;
            ends_done       <= 1'b0;
            row_write       <= 1'b0;
            row_index       <= '0;
            row_band        <= '0;
            table_restart   <= 1'b0;
            clear_clamped   <= 1'b0;
            learn           <= 1'b0;
            learned         <= '0;
            pd              <= 1'b0;
            park            <= 1'b0;
            sel_ring        <= 1'b0;
            out_en          <= 1'b1;
            locked          <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            req_refused     <= 1'b0;
            rotation_ran    <= 1'b0;
            centre_step     <= ROUGH_UP;
            base_coarse     <= '0;
            base_fine       <= '0;
            offset          <= '0;
            scan_start      <= '0;
            walk_target     <= '0;
            rough_up        <= '0;
            rough_down      <= '0;
            edge_up         <= '0;
            edge_down       <= '0;
            middle          <= '0;
            scan_up         <= 1'b0;
            scan_rough      <= 1'b0;
            middle_odd      <= 1'b0;
            second_code     <= 1'b0;
            pol_armed       <= 1'b0;
            pol_first       <= 1'b0;
            hops            <= '0;
            restarts        <= '0;
            rounds          <= '0;
            trim_code_one   <= '0;
            trim_first      <= '0;
            trim_second     <= '0;
            middle_coarse   <= '0;
            middle_fine     <= '0;
            trim_start    <= 1'b0;
            trim_write      <= 1'b0;
            source_index     <= '0;
            stored_source    <= 1'b0;
            switching        <= 1'b0;
            referenced       <= 1'b0;
            rate_running     <= 1'b0;
            calibrated       <= '0;
            reference_coarse <= '0;
            reference_fine   <= '0;
            held             <= '0;
            rate_sum         <= '0;
            rate_steps       <= '0;
            rate_down        <= 1'b0;
            rate_timer       <= '0;
            rate_cycles      <= '0;
            rate_count       <= '0;
        end else begin
            trim_start   <= 1'b0;
            trim_write     <= 1'b0;
            window_start   <= 1'b0;
            chord_start    <= 1'b0;
            rotation_start <= 1'b0;
            end_write      <= 1'b0;
            ends_done      <= 1'b0;
            row_write      <= 1'b0;
            table_restart  <= 1'b0;
            clear_clamped  <= 1'b0;
            learn          <= 1'b0;
            timer          <= timer + 16'd1;
            out_en         <= 1'b1;

            if (clear_refused) req_refused <= 1'b0;
            if (refuse)        req_refused <= 1'b1;

            case (state)

                // ---------------------------------------------------------------
                // Power
                // ---------------------------------------------------------------

                OFF: if (enable) begin
                    state       <= WAKE;
                    timer       <= '0;
                    calibrating <= 1'b1;
                    pd          <= 1'b0;
                    park        <= 1'b0;
                end

                // A ring stopped while it drove the tile holds the switch's
                // ring side, so the side is parked if the reference is not
                // back within PARK_DELAY cycles. A running ring releases it
                // well before then.
                WAKE: if (!ref_selected && timer >= 16'(PARK_DELAY)) begin
                    park <= 1'b1;
                end else if (ref_selected && park) begin
                    park <= 1'b0;
                end else if (timer >= 16'(WAKE_CYCLES) && ref_selected && !park) begin
                    state     <= ENDS;
                    timer     <= '0;
                    end_index <= '0;
                    cal_done  <= 1'b0;
                    cal_fail  <= 1'b0;
                    learned_done  <= 1'b0;
                    clear_clamped <= 1'b1;
                    window_start  <= 1'b1;
                end

                // sel_ring low and the reference back on the tile before the
                // ring's codes move far
                LEAVE: begin
                    sel_ring <= 1'b0;
                    if ((ref_selected && !sel_ring) || timer == 16'(PARK_TIMEOUT)) begin
                        timer <= '0;
                        if (leave_to_search) begin
                            state <= SEARCH_START;
                        end else begin
                            state     <= ENDS;
                            end_index <= '0;
                            cal_done  <= 1'b0;
                            cal_fail  <= 1'b0;
                            learned_done  <= 1'b0;
                            clear_clamped <= 1'b1;
                            window_start  <= 1'b1;
                        end
                    end
                end

                PARK_SELECT: begin
                    sel_ring <= 1'b0;
                    if ((ref_selected && !sel_ring) || timer == 16'(PARK_TIMEOUT)) begin
                        state <= OFF;
                        pd    <= 1'b1;
                        park  <= 1'b1;
                    end
                end

                FAILED: begin
                    pd   <= 1'b1;
                    park <= 1'b1;
                end

                // ---------------------------------------------------------------
                // Band ends: top (C = 0, F = 0) and bottom (C = 45, F = 189)
                // ---------------------------------------------------------------

                ENDS: if (window_done) begin
                    end_write    <= 1'b1;
                    end_band     <= end_index[2:1];
                    end_top      <= !(end_index[0] ^ search_top);
                    end_count    <= window_long ? 12'((window_result + 12'd2) >> 2) : window_result;
                    end_quarters <= window_long ? {2'b00, window_result} : {window_result, 2'b00};
                    if (end_index == 3'd7) begin
                        state     <= SLOPES;
                        ends_done <= 1'b1;
                    end else begin
                        end_index    <= end_index + 3'd1;
                        window_start <= 1'b1;
                    end
                end

                SLOPES: if (ends_ready) begin
                    state        <= SELECT;
                    select_step  <= '0;
                    select_ratio <= '0;
                    select_band  <= '0;
                    select_found <= '0;
                end

                SELECT: begin
                    if (select_step < 5'd28) begin
                        if (select_serves && (!select_found[select_ratio] ||
                            select_score > $signed(select_best_score[select_ratio]))) begin
                            select_found[select_ratio]      <= 1'b1;
                            select_best[select_ratio]       <= select_band;
                            select_best_score[select_ratio] <= select_score;
                        end
                        select_band <= select_band + 2'd1;
                        if (select_band == 2'd3) select_ratio <= select_ratio + 3'd1;
                        select_step <= select_step + 5'd1;
                    end else if (select_found != 7'h7f) begin
                        state       <= FAILED;
                        cal_fail    <= 1'b1;
                        cal_done    <= 1'b1;
                        calibrating <= 1'b0;
                    end else begin
                        state     <= SEARCH_START;
                        entry     <= '0;
                        row_write <= 1'b1;
                        row_index <= '0;
                        row_band  <= select_best[0];
                    end
                end

                // ---------------------------------------------------------------
                // Code search for one entry
                // ---------------------------------------------------------------

                SEARCH_START: if (!row_write) begin
                    state      <= SEARCH_DIVIDE;
                    fast_x     <= '0;
                    slow_x     <= 13'(X_END);
                    fast_count <= calibrating ? top_counts[bands[entry]] : top_counts[bands[entry]] >> 1;
                    slow_count <= calibrating ? bottom_counts[bands[entry]] : bottom_counts[bands[entry]] >> 1;
                    probes      <= '0;
                    chord_start <= 1'b1;
                end

                SEARCH_DIVIDE: if (search_done) begin
                    probe_x      <= next_x;
                    state        <= SEARCH_COUNT;
                    window_start <= 1'b1;
                end

                SEARCH_COUNT: if (window_done) begin
                    probes <= probes + 4'd1;
                    if (window_result + 12'd1 >= target && window_result <= target + 12'd1) begin
                        state       <= ROTATE;
                        timer       <= '0;
                        lock_band   <= bands[entry];
                        {lock_coarse, lock_fine} <= code_of(probe_x);
                        attempts    <= '0;
                        rounds      <= '0;
                    end else if (!calibrating && (probes == 4'(RETUNE_PROBES - 1) || slow_x - fast_x < 13'd3 ||
                                 window_result > fast_count + 12'd1 || window_result + 12'd1 < slow_count) &&
                                 searches != 3'(RETUNE_SEARCHES - 1)) begin
                        state    <= SEARCH_START;
                        searches <= searches + 3'd1;
                    end else if (probes == 4'(SEARCH_LIMIT - 1) || slow_x - fast_x < 13'd3 ||
                                 (!calibrating && probes == 4'(RETUNE_PROBES - 1))) begin
                        state       <= FAILED;
                        cal_fail    <= 1'b1;
                        cal_done    <= 1'b1;
                        calibrating <= 1'b0;
                        locked      <= 1'b0;
                        sel_ring    <= 1'b0;
                    end else begin
                        if (window_result > target) begin
                            fast_x     <= probe_x;
                            fast_count <= window_result;
                        end else begin
                            slow_x     <= probe_x;
                            slow_count <= window_result;
                        end
                        state       <= SEARCH_DIVIDE;
                        chord_start <= 1'b1;
                    end
                end

                // ---------------------------------------------------------------
                // Relock: load at an injection edge, injection after the code
                // settling, then the lock window
                // ---------------------------------------------------------------

                LOCK_LOAD: begin
                    state         <= LOCK_SETTLE;
                    timer         <= '0;
                    table_restart <= !calibrating;
                end

                // The pins move two edges after the load. Injection resumes at
                // the second edge after that, 8 ns on, the first one past the
                // 5 ns settling.
                LOCK_SETTLE: if (timer == 16'd1) begin
                    state <= LOCK_WINDOW;
                    timer <= '0;
                end

                LOCK_WINDOW: begin
                    if (timer >= 16'(LOCK_RESTART) && lock_ok) begin
                        attempts  <= '0;
                        timer     <= '0;
                        seen_up   <= 1'b0;
                        seen_down <= 1'b0;
                        if (calibrating) begin
                            state <= DWELL;
                        end else begin
                            state      <= LOCKED;
                            locked     <= 1'b1;
                            fresh_lock <= 1'b1;
                        end
                    end else if ((timer >= 16'(LOCK_RESTART) && slip) ||
                                 timer == 16'(LOCK_RESTART + LOCK_TIMEOUT)) begin
                        timer <= '0;
                        // Before any calibration (the preset path) the offset
                        // check has no band slope, so the tile calibrates.
                        if (!calibrating && !cal_done) begin
                            state           <= LEAVE;
                            calibrating     <= 1'b1;
                            leave_to_search <= 1'b0;
                        end else if (attempts == 2'(ROTATE_LIMIT)) begin
                            if (calibrating) begin
                                state       <= FAILED;
                                cal_fail    <= 1'b1;
                                cal_done    <= 1'b1;
                                calibrating <= 1'b0;
                            end else begin
                                state           <= LEAVE;
                                leave_to_search <= 1'b1;
                                searches        <= '0;
                            end
                        end else begin
                            state    <= ROTATE;
                            attempts <= attempts + 2'd1;
                        end
                    end
                end

                // injection off, then the sampler rotation gives the offset
                ROTATE: begin
                    if (timer == 16'(ROTATE_DELAY)) rotation_start <= 1'b1;
                    if (rotation_done) begin
                        state        <= ROTATE_APPLY;
                        rotation_ran <= 1'b1;
                        lock_coarse  <= corrected_coarse;
                        lock_fine    <= corrected_fine;
                    end
                end

                ROTATE_APPLY: state <= LOCK_LOAD;

                // ---------------------------------------------------------------
                // Calibration tracking and the coarse equivalent
                // ---------------------------------------------------------------

                // The tracker has converged once it has stepped both ways.
                DWELL: begin
                    if (step_up)   seen_up   <= 1'b1;
                    if (step_down) seen_down <= 1'b1;
                    if (!lock_ok) begin
                        lose_now = 1'b1;
                    end else if ((timer >= 16'(DWELL_CYCLES) && seen_up && seen_down) ||
                                 timer == 16'(DWELL_LIMIT)) begin
                        timer     <= '0;
                        seen_up   <= 1'b0;
                        seen_down <= 1'b0;
                        if (!learned_done && tracker_fine >= {1'b0, equiv_whole} &&
                            tracker_coarse != 6'd45) begin
                            state        <= LEARN_JUMP;
                            learn_upward <= 1'b1;
                            learn_from   <= tracker_fine;
                            lock_coarse  <= tracker_coarse + 6'd1;
                            lock_fine    <= tracker_fine - {1'b0, equiv_whole};
                        end else if (!learned_done && tracker_fine + {1'b0, equiv_whole} <= 8'd189 &&
                                     tracker_coarse != 6'd0) begin
                            state        <= LEARN_JUMP;
                            learn_upward <= 1'b0;
                            learn_from   <= tracker_fine;
                            lock_coarse  <= tracker_coarse - 6'd1;
                            lock_fine    <= tracker_fine + {1'b0, equiv_whole};
                        end else begin
                            state    <= CENTRE_START;
                            restarts <= '0;
                        end
                    end
                end

                LEARN_JUMP: begin
                    state        <= LEARN_DWELL;
                    timer        <= '0;
                    learned_done <= 1'b1;
                end

                // the same frequency one coarse step over, once converged
                LEARN_DWELL: begin
                    if (step_up)   seen_up   <= 1'b1;
                    if (step_down) seen_down <= 1'b1;
                    if (!lock_ok) begin
                        lose_now = 1'b1;
                    end else if ((timer >= 16'(DWELL_CYCLES) && seen_up && seen_down) ||
                                 timer == 16'(DWELL_LIMIT)) begin
                        seen_up   <= 1'b0;
                        seen_down <= 1'b0;
                        if (seen_up && seen_down && span >= 8'd96 && span <= 8'd127) begin
                            learn   <= 1'b1;
                            learned <= 7'(span);
                        end
                        state    <= CENTRE_START;
                        restarts <= '0;
                    end
                end

                // ---------------------------------------------------------------
                // Centring on the lock range
                // ---------------------------------------------------------------
                // Injection on every edge. Each scan steps F from the base
                // until the ring leaves its lock point, then returns to the
                // base and relocks. The rough scans dwell ROUGH_DWELL cycles
                // a code, the edge scans pass to EDGE_BACKOFF codes inside
                // the rough edge and dwell EDGE_DWELL cycles a code from
                // there, because a code just past an edge takes tens of
                // cycles to slip.

                // A base near either end of F is moved one coarse step
                // over, so that few scans need to roll C, because each roll
                // carries the learned equivalent's error into an edge.
                CENTRE_START: begin
                    base_coarse <= tracker_coarse;
                    base_fine   <= tracker_fine;
                    if (tracker_fine < 8'd39 && tracker_coarse != 6'd0) begin
                        base_coarse <= tracker_coarse - 6'd1;
                        base_fine   <= tracker_fine + {1'b0, equiv_whole};
                    end else if (tracker_fine > 8'd150 && tracker_coarse != 6'd45) begin
                        base_coarse <= tracker_coarse + 6'd1;
                        base_fine   <= tracker_fine - {1'b0, equiv_whole};
                    end
                    offset      <= '0;
                    centre_step <= ROUGH_UP;
                    state       <= CENTRE_RETURN;
                    timer       <= '0;
                end

                CENTRE_RETURN: begin
                    if (timer >= 16'(LOCK_RESTART) && lock_ok) begin
                        timer       <= '0;
                        pol_armed   <= pol;
                        second_code <= 1'b0;
                        case (centre_step)
                            ROUGH_UP, ROUGH_DOWN, FINE_UP, FINE_DOWN: begin
                                state      <= CENTRE_SCAN;
                                scan_up    <= centre_step == ROUGH_UP || centre_step == FINE_UP;
                                scan_rough <= centre_step == ROUGH_UP || centre_step == ROUGH_DOWN;
                                offset     <= (centre_step == ROUGH_UP || centre_step == FINE_UP) ? 9'sd1 : -9'sd1;
                                scan_start <= (centre_step == FINE_UP)   ? rough_up - 9'(EDGE_BACKOFF) :
                                              (centre_step == FINE_DOWN) ? rough_down + 9'(EDGE_BACKOFF) :
                                              '0;
                            end
                            TRIM_FIRST: begin
                                state       <= CENTRE_WALK;
                                walk_target <= middle;
                            end
                            default: begin
                                // after a hop the ring must sit on the other lock point
                                if (pol != pol_first) begin
                                    state       <= CENTRE_WALK;
                                    walk_target <= middle;
                                end else if (hops == 2'(HOP_LIMIT - 1)) begin
                                    lose_now = 1'b1;
                                end else begin
                                    state  <= CENTRE_HOP;
                                    hops   <= hops + 2'd1;
                                end
                            end
                        endcase
                    end else if (timer == 16'(LOCK_RESTART + LOCK_TIMEOUT)) begin
                        lose_now = 1'b1;
                    end
                end

                CENTRE_SCAN: begin
                    if (moved) begin
                        state  <= CENTRE_RETURN;
                        timer  <= '0;
                        offset <= '0;
                        case (centre_step)
                            ROUGH_UP: begin
                                rough_up    <= offset;
                                centre_step <= ROUGH_DOWN;
                            end
                            ROUGH_DOWN: begin
                                rough_down  <= offset;
                                centre_step <= FINE_UP;
                            end
                            FINE_UP: begin
                                edge_up     <= offset;
                                centre_step <= FINE_DOWN;
                            end
                            FINE_DOWN: begin
                                edge_down   <= offset;
                                middle      <= 9'(edge_sum >>> 1);
                                middle_odd  <= edge_sum[0];
                                centre_step <= TRIM_FIRST;
                            end
                            default: begin
                                // The first edge moved with temperature, so
                                // centring starts again about the last middle.
                                if ((edge_shift > 9'sd1 || edge_shift < -9'sd1) &&
                                    restarts != 2'(CENTRE_LIMIT - 1)) begin
                                    restarts    <= restarts + 2'd1;
                                    base_coarse <= middle_coarse;
                                    base_fine   <= middle_fine;
                                    centre_step <= ROUGH_UP;
                                end else begin
                                    // A middle between two codes is stored
                                    // as the faster one (the shift rounds
                                    // down), because the slow edge is seen
                                    // later: bb_pol changes only once the
                                    // ring nears the unstable point, and
                                    // past the slow edge the ring takes
                                    // longer to get there, so the mean of
                                    // the edges lies on the slow side.
                                    state  <= CENTRE_STORE;
                                    offset <= centre_offset;
                                end
                            end
                        endcase
                    end else if (timer >= 16'(scan_dwell - 6'd1)) begin
                        timer <= '0;
                        if (scan_up) offset <= offset + 9'sd1;
                        else         offset <= offset - 9'sd1;
                    end
                    if (offset_bad) fail_now = 1'b1;
                end

                CENTRE_WALK: begin
                    if (moved) begin
                        lose_now = 1'b1;
                    end else if (offset != walk_target) begin
                        if (timer >= 16'(PASS_DWELL - 1)) begin
                            timer  <= '0;
                            offset <= (walk_target > offset) ? offset + 9'sd1 : offset - 9'sd1;
                        end
                    end else if (timer >= 16'(JUDGE_SETTLE)) begin
                        state        <= CENTRE_JUDGE;
                        timer        <= '0;
                        trim_start <= 1'b1;
                        if (!second_code) begin
                            middle_coarse <= offset_coarse;
                            middle_fine   <= offset_fine;
                        end
                    end
                    if (offset_bad) fail_now = 1'b1;
                end

                CENTRE_JUDGE: begin
                    if (moved) begin
                        lose_now = 1'b1;
                    end else if (trim_done && trim_fail) begin
                        fail_now = 1'b1;
                    end else if (trim_done) begin
                        timer <= '0;
                        if (middle_odd && !second_code) begin
                            // the middle falls between two codes: judge both
                            second_code   <= 1'b1;
                            trim_code_one <= trim_found;
                            walk_target   <= middle + 9'sd1;
                            state         <= CENTRE_WALK;
                        end else begin
                            if (centre_step == TRIM_FIRST) begin
                                trim_first  <= trim_combined;
                                pol_first   <= pol;
                                centre_step <= TRIM_SECOND;
                                hops        <= '0;
                                state       <= CENTRE_HOP;
                            end else begin
                                trim_second <= trim_combined;
                                centre_step <= RECHECK;
                                state       <= CENTRE_SCAN;
                                scan_up     <= 1'b1;
                                scan_rough  <= 1'b0;
                                scan_start  <= edge_up - 9'(EDGE_BACKOFF);
                            end
                        end
                    end
                end

                // F goes to the slow edge found by the scans and injection
                // stops, so the ring falls back by the advancing peak, about
                // 0.1 cycle, each reference cycle. The codes reach the ring
                // two edges after offset, so injection stops from the third
                // edge, and F reaches the middle just after the first pulse
                // that follows, which meets the ring hop_cycles periods on
                // from the edge code, about half a cycle back and inside the
                // other lock point's basin.
                CENTRE_HOP: begin
                    if (timer == 16'd0) offset <= edge_up;
                    if (timer == 16'(hop_cycles)) offset <= middle;
                    if (timer == 16'(hop_cycles) + 16'd1) begin
                        state <= CENTRE_RETURN;
                        timer <= '0;
                    end
                    if (offset_bad) fail_now = 1'b1;
                end

                // The row becomes the stored source only once it has taken
                // over from the row before.
                CENTRE_STORE: begin
                    if (switching) begin
                        timer <= '0;
                    end else if (timer == 16'd1) begin
                        trim_write <= 1'b1;
                        state      <= FINISH;
                    end
                end

                // next entry, or the end of calibration
                FINISH: begin
                    timer <= '0;
                    if (calibrating && entry != 3'd6) begin
                        entry     <= entry + 3'd1;
                        state     <= SEARCH_START;
                        row_write <= 1'b1;
                        row_index <= entry + 3'd1;
                        row_band  <= select_best[entry + 3'd1];
                    end else if (shadow_swept && !switching) begin
                        calibrating <= 1'b0;
                        cal_done    <= 1'b1;
                        if (present_ratio != 3'd7) begin
                            entry <= present_ratio;
                            ratio <= present_ratio;
                        end else begin
                            entry <= ratio;
                        end
                        state <= FINISH_LOAD;
                    end
                end

                // ---------------------------------------------------------------
                // Locked
                // ---------------------------------------------------------------

                // A ring that arrived next to the pull's unstable point
                // crawls away from it for ten cycles or more, with bb_pol
                // constant, and can pass the lock window before it reaches
                // its lock point. The one lock-point change that ends such a
                // pull-in arrives within a window of the lock, so it sends
                // the sequencer back to the window with injection on. The
                // offset check would stop injection and lose a ring that has
                // just locked. Injection never stopped, so the window skips
                // its restart and counts on from the change.
                LOCKED: begin
                    if (step_up)   seen_up   <= 1'b1;
                    if (step_down) seen_down <= 1'b1;
                    if (timer == 16'(LOCK_GRACE)) fresh_lock <= 1'b0;
                    if (!lock_ok) begin
                        locked     <= 1'b0;
                        timer      <= '0;
                        fresh_lock <= 1'b0;
                        if (!cal_done) begin
                            state           <= LEAVE;
                            calibrating     <= 1'b1;
                            leave_to_search <= 1'b0;
                            attempts        <= 2'd1;
                        end else if (fresh_lock && !slip) begin
                            state <= LOCK_WINDOW;
                            timer <= 16'(LOCK_RESTART);
                        end else begin
                            state    <= ROTATE;
                            attempts <= 2'd1;
                        end
                    end
                end

                default: ;
            endcase

            // ---------------------------------------------------------------
            // Table during calibration
            // ---------------------------------------------------------------

            if (state == ENDS) begin
                table_restart <= 1'b1;
                calibrated    <= '0;
                source_index  <= '0;
                stored_source <= 1'b0;
                switching     <= 1'b0;
                referenced    <= 1'b0;
                rate_running  <= 1'b0;
                held          <= '0;
                rate_sum      <= '0;
                rate_steps    <= '0;
                rate_timer    <= '0;
                rate_count    <= '0;
            end

            // the first check sets the reference, and the stored source hands over
            if (first_now) begin
                referenced       <= 1'b1;
                rate_running     <= 1'b1;
                reference_coarse <= centre_coarse;
                reference_fine   <= centre_fine;
                if (source_index != entry || stored_source) switching <= 1'b1;
            end
            if (switch_now) begin
                source_index  <= entry;
                stored_source <= 1'b0;
                switching     <= 1'b0;
                held          <= '0;
            end

            if (move_now) begin
                reference_coarse <= centre_coarse;
                reference_fine   <= centre_fine;
                rate_sum         <= rate_sum + 10'(move);
                if (switching && !switch_now) held <= held + move;
            end
            if (rate_running && rate_timer != 16'hffff) rate_timer <= rate_timer + 16'd1;

            if (state == CENTRE_STORE && timer == 16'd1) begin
                calibrated[entry] <= 1'b1;
                stored_source     <= 1'b1;
                referenced        <= 1'b0;
                rate_running      <= 1'b0;
                rate_steps        <= (rate_sum > 10'sd255 || rate_sum < -10'sd255) ? 8'd255 :
                                     8'(rate_sum < 0 ? -rate_sum : rate_sum);
                rate_down         <= rate_sum < 0;
                rate_cycles       <= rate_timer;
                rate_count        <= '0;
                rate_sum          <= '0;
                rate_timer        <= '0;
            end else if (virtual_step) begin
                rate_count <= rate_next - {1'b0, rate_cycles};
            end else if (rate_run) begin
                rate_count <= rate_next;
            end

            // A ring that keeps losing lock while calibration dwells or
            // centres on it fails after ROUND_LIMIT rounds.
            if (lose_now && rounds != 3'(ROUND_LIMIT - 1)) begin
                state  <= ROTATE;
                timer  <= '0;
                rounds <= rounds + 3'd1;
            end
            if (fail_now || (lose_now && rounds == 3'(ROUND_LIMIT - 1))) begin
                state       <= FAILED;
                cal_fail    <= 1'b1;
                cal_done    <= 1'b1;
                calibrating <= 1'b0;
                locked      <= 1'b0;
                sel_ring    <= 1'b0;
            end

            // a loaded entry is read from the table one cycle on
            if (state == FINISH_LOAD) begin
                state       <= LOCK_LOAD;
                lock_band   <= bands[entry];
                lock_coarse <= coarses[entry];
                lock_fine   <= fines[entry];
                attempts    <= '0;
            end

            // the tile moves to the ring only once locked
            if (state == LOCKED && lock_ok && !bypass) sel_ring <= 1'b1;
            if (bypass) sel_ring <= 1'b0;

            // ratio request
            if (accept) begin
                state           <= LOCK_LOAD;
                entry           <= request_ratio;
                ratio           <= request_ratio;
                lock_band       <= bands[request_ratio];
                lock_coarse     <= coarses[request_ratio];
                lock_fine       <= fines[request_ratio];
                attempts        <= '0;
                locked          <= 1'b0;
                req_refused     <= 1'b0;
                rotation_ran    <= 1'b0;
                leave_to_search <= 1'b0;
            end

            // recalibration from any powered state
            if (recalibrate && enable && state != OFF && state != PARK_SELECT) begin
                locked          <= 1'b0;
                cal_done        <= 1'b0;
                cal_fail        <= 1'b0;
                calibrating     <= 1'b1;
                leave_to_search <= 1'b0;
                timer           <= '0;
                if (state == FAILED) begin
                    state <= WAKE;
                    pd    <= 1'b0;
                    park  <= 1'b0;
                end else begin
                    state <= LEAVE;
                end
            end

            // power-down parks the switch on the reference first
            if (!enable && state != OFF && state != PARK_SELECT) begin
                state       <= PARK_SELECT;
                timer       <= '0;
                locked      <= 1'b0;
                cal_done    <= 1'b0;
                calibrating <= 1'b0;
            end
        end
    end

    // ==========================================================================
    // Mode
    // ==========================================================================

    always_comb begin
        case (state)
            OFF, PARK_SELECT: mode = 3'd0;
            FAILED:           mode = 3'd5;
            LOCKED:           mode = bypass ? 3'd4 : 3'd3;
            default:          mode = calibrating ? 3'd1 : 3'd2;
        endcase
    end

endmodule

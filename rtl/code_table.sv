// ------------------------------------------------------------------------------
// code_table.sv    per-ratio codes with the temperature shadow update
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module code_table #(
    parameter logic       PRESET_LOCK      = 1'b0,
    parameter logic [2:0] PRESET_RATIO     = 3'd6,
    parameter logic [1:0] PRESET_BAND      = 2'd0,
    parameter logic [5:0] PRESET_COARSE    = 6'd23,
    parameter logic [7:0] PRESET_FINE      = 8'd95,
    parameter int         TRIM_BITS        = 7,
    parameter int         PRESET_TRIM_ZERO = 64,
    parameter int         PRESET_TRIM_ONE  = 64
) (
    input  logic             clk,
    input  logic             reset_n,

    input  logic             end_write,
    input  logic [1:0]       end_band,
    input  logic             end_top,
    input  logic [11:0]      end_count,
    input  logic [13:0]      end_quarters,
    input  logic             ends_done,
    output logic             ends_ready,
    output logic [3:0][11:0] top_counts,
    output logic [3:0][11:0] bottom_counts,
    output logic [3:0][15:0] slopes,
    output logic [1:0]       temp_set,

    input  logic             row_write,
    input  logic [2:0]       row_index,
    input  logic [1:0]       row_band,
    input  logic [5:0]       row_coarse,
    input  logic [7:0]       row_fine,

    input  logic             trim_write,
    input  logic [2:0]       trim_index,
    input  logic [TRIM_BITS-1:0] trim_zero,
    input  logic [TRIM_BITS-1:0] trim_one,

    input  logic [2:0]       active,
    input  logic             mirror,
    input  logic [5:0]       active_coarse,
    input  logic [7:0]       active_fine,
    input  logic [2:0]       source,
    input  logic             source_stored,
    input  logic [6:0]       targets,
    input  logic             shadow_restart,
    input  logic             shadow_en,
    input  logic             step_up,
    input  logic             step_down,
    input  logic signed [8:0] bump,
    output logic             shadow_idle,
    output logic             shadow_swept,
    input  logic [10:0]      equiv,
    input  logic             clear_clamped,

    output logic [6:0][1:0]  bands,
    output logic [6:0][5:0]  coarses,
    output logic [6:0][7:0]  fines,
    output logic [6:0][TRIM_BITS-1:0] trims_zero,
    output logic [6:0][TRIM_BITS-1:0] trims_one,
    output logic             clamped
);

    localparam int X_STEP = 112;

    // ==========================================================================
    // Temperature factors
    // ==========================================================================
    // ln of the frequency ratio from -20 to 110 C, x 4096, per process class
    // and band, at x = 112 C + F = 0, 1024, ..., 5120, the last segment
    // running on to 5229. They follow from the model bench's block fits
    // (schematic, five codes a band at each corner's process and supply)
    // with 1/f linear in x between the codes, because ln k itself is not
    // linear in x. The rows are printed by scripts/ring_tables.tcl. Only
    // ratios of these are used, so an entry moves by its own share of the
    // temperature change that the active entry saw.

    function automatic logic [9:0] ln_point(input logic [1:0] set, input logic [1:0] band,
                                            input logic [2:0] point);
        logic [59:0] row;
        case ({set, band})
            4'h0:     row = {10'd711, 10'd812, 10'd882, 10'd933, 10'd973, 10'd1004};
            4'h1:     row = {10'd728, 10'd828, 10'd894, 10'd941, 10'd977, 10'd1005};
            4'h2:     row = {10'd722, 10'd805, 10'd858, 10'd896, 10'd924, 10'd945};
            4'h3:     row = {10'd686, 10'd736, 10'd767, 10'd789, 10'd804, 10'd816};
            4'h4:     row = {10'd715, 10'd814, 10'd878, 10'd923, 10'd956, 10'd982};
            4'h5:     row = {10'd739, 10'd833, 10'd890, 10'd929, 10'd957, 10'd978};
            4'h6:     row = {10'd741, 10'd810, 10'd852, 10'd879, 10'd898, 10'd912};
            4'h7:     row = {10'd715, 10'd744, 10'd761, 10'd772, 10'd779, 10'd785};
            4'h8:     row = {10'd707, 10'd801, 10'd856, 10'd893, 10'd919, 10'd938};
            4'h9:     row = {10'd736, 10'd818, 10'd865, 10'd894, 10'd913, 10'd927};
            4'ha:     row = {10'd744, 10'd796, 10'd825, 10'd842, 10'd853, 10'd860};
            default:  row = {10'd725, 10'd733, 10'd738, 10'd740, 10'd740, 10'd741};
        endcase
        return 10'(row >> (10 * (5 - point)));
    endfunction

    function automatic logic [12:0] position(input logic [5:0] coarse, input logic [7:0] fine);
        return 13'(coarse) * 13'(X_STEP) + 13'(fine);
    endfunction

    function automatic logic [9:0] ln_factor(input logic [1:0] set, input logic [1:0] band,
                                             input logic [12:0] x);
        logic [2:0]  point;
        logic [10:0] offset;
        logic [9:0]  low, high;
        logic [18:0] product;
        point   = (x[12:10] > 3'd4) ? 3'd4 : x[12:10];
        offset  = 11'(x - {point, 10'd0});
        low     = ln_point(set, band, point);
        high    = ln_point(set, band, point + 3'd1);
        product = 19'(high - low) * 19'(offset);
        return low + 10'(product >> 10);
    endfunction

    // ln of the band's slope at 110 C over its slope at -20 C, x 4096, per
    // process class, bands 0 to 3, from the same fits and printed by the
    // same script
    function automatic logic [10:0] slope_growth(input logic [1:0] set, input logic [1:0] band);
        logic [3:0][10:0] row;
        case (set)
            2'd0:     row = {11'd1262, 11'd1228, 11'd1112, 11'd906};
            2'd1:     row = {11'd1169, 11'd1130, 11'd1012, 11'd821};
            default:  row = {11'd1062, 11'd1020, 11'd911, 11'd746};
        endcase
        return row[2'd3 - band];
    endfunction

    // ==========================================================================
    // Band ends, slopes and process class
    // ==========================================================================
    // 1/f is close to linear in x within a band, so the relative fine step
    // at frequency f is b f with b = (1/f_bottom - 1/f_top) / 5229. The
    // slope kept per band is (top - bottom) / (top x bottom) x 2^24 in
    // counts, proportional to b. It is formed in quarter counts, the
    // bottom's from its longer window, so the slope does not carry the
    // bottom count's rounding.

    typedef enum logic [1:0] {SLOPE_IDLE, SLOPE_START, SLOPE_WAIT} slope_state_t;

    slope_state_t slope_state;
    logic [1:0]   slope_band;
    logic         slope_start;
    logic         slope_done;
    logic         slope_busy;
    logic [15:0]  slope_value;
    logic [3:0][13:0] bottom_quarters;
    logic [13:0]  slope_top, slope_bottom;
    logic [39:0]  slope_numerator;
    logic [27:0]  slope_denominator;

    assign slope_top         = {top_counts[slope_band], 2'b00};
    assign slope_bottom      = bottom_quarters[slope_band];
    assign slope_numerator   = (slope_top > slope_bottom) ? (40'(slope_top - slope_bottom) << 26) : 40'd0;
    assign slope_denominator = 28'(slope_top) * 28'(slope_bottom);

    divider #(
        .NUM_WIDTH (40),
        .DEN_WIDTH (28),
        .QUO_WIDTH (16)
    ) slope_divide (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (slope_start),
        .numerator   (slope_numerator),
        .denominator (slope_denominator),
        .busy        (slope_busy),
        .done        (slope_done),
        .quotient    (slope_value)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            top_counts      <= '0;
            bottom_counts   <= '0;
            bottom_quarters <= '0;
            slopes          <= '0;
            slope_state     <= SLOPE_IDLE;
            slope_band      <= '0;
            slope_start     <= 1'b0;
            ends_ready      <= 1'b0;
            temp_set        <= 2'd1;
        end else begin
            slope_start <= 1'b0;
            if (end_write) begin
                if (end_top) begin
                    top_counts[end_band] <= end_count;
                end else begin
                    bottom_counts[end_band]   <= end_count;
                    bottom_quarters[end_band] <= end_quarters;
                end
                ends_ready <= 1'b0;
            end
            case (slope_state)
                SLOPE_IDLE: if (ends_done) begin
                    slope_state <= SLOPE_START;
                    slope_band  <= 2'd0;
                    ends_ready  <= 1'b0;
                end
                SLOPE_START: begin
                    slope_start <= 1'b1;
                    slope_state <= SLOPE_WAIT;
                end
                default: if (slope_done) begin
                    slopes[slope_band] <= (slope_top > slope_bottom) ? slope_value : 16'd0;
                    if (slope_band == 2'd3) begin
                        slope_state <= SLOPE_IDLE;
                        ends_ready  <= 1'b1;
                    end else begin
                        slope_band  <= slope_band + 2'd1;
                        slope_state <= SLOPE_START;
                    end
                end
            endcase

            // Process class from the span of band 2: top over bottom is about
            // 2.3 to 2.4 slow, 2.7 to 2.8 typical and 3.2 to 3.3 fast over
            // the temperature range, split at 2.55 and 3.0.
            if (ends_done) begin
                if (24'(top_counts[2]) * 24'd100 < 24'(bottom_counts[2]) * 24'd255)
                    temp_set <= 2'd0;
                else if (24'(top_counts[2]) >= 24'(bottom_counts[2]) * 24'd3)
                    temp_set <= 2'd2;
                else
                    temp_set <= 2'd1;
            end
        end
    end

    // ==========================================================================
    // Rows
    // ==========================================================================
    // Stored F carries 8 fractional bits, so the small shares of the shadow
    // update add up over a ramp.

    logic [6:0][7:0]  fractions;

    // ==========================================================================
    // Shadow update
    // ==========================================================================
    // moved counts the active entry's net tracking steps, and each other
    // entry remembers how much of it it has taken. The engine visits the
    // entries in turn and adds the untaken steps times
    //   gain = (slope_a N_a ln_b) / (slope_b N_b ln_a) x exp((growth_a - growth_b) p),
    // which is the active entry's relative frequency change converted to
    // the entry's own steps and scaled by its own temperature factor. The
    // slopes were counted at calibration and grow with temperature by a
    // factor of their own band, so their ratio is corrected by the slope
    // growth over the temperature progress p since calibration (0 there,
    // 1 after a full ramp up). The exponential is taken as 1 + x + x^2 / 2,
    // because the square term alone moves an entry by about 1 MHz over a
    // full ramp. The slope products, the exponent, its square and the
    // correction are each formed by shift and add, because the engine has
    // time and parallel multipliers would double the block.
    //
    // Slot 7 holds p. Its gain is the active entry's relative frequency step
    // over its own ln k, in 1/2048 of a full ramp, with the active slope
    // corrected alike, so p is taken from the same steps as the entries.
    //
    // The steps come from the source entry, which is the active one outside
    // calibration. During calibration the source can be a stored row that no
    // tracker follows. The engine then reads that row's code and moves the
    // row itself too, at a gain of one, and only the rows in targets are
    // visited. A bump adds a whole measured move to moved at once.

    typedef enum logic [2:0] {SHADOW_PICK, SHADOW_START, SHADOW_MULTIPLY, SHADOW_WAIT,
                              SHADOW_SPAN, SHADOW_SQUARE, SHADOW_SCALE, SHADOW_APPLY} shadow_state_t;

    localparam logic [2:0]  PROGRESS_SLOT  = 3'd7;
    localparam logic [15:0] PROGRESS_SLOPE = 16'd5229;

    shadow_state_t           shadow_state;
    logic [2:0]              target;
    logic                    progress_slot;
    logic signed [15:0]      moved;
    logic [7:0][15:0]        taken;
    logic signed [20:0]      progress;
    logic                    gain_start, gain_done, gain_busy;
    logic [12:0]             gain;
    logic [40:0]             gain_numerator;
    logic [31:0]             gain_denominator;
    logic [15:0]             slope_num, slope_den;
    logic [14:0]             factor_num, factor_den;
    logic [30:0]             product_num, product_den;
    logic [3:0]              multiply_step;
    logic [4:0]              active_n, target_n;
    logic [9:0]              active_ln, target_ln;
    logic [1:0]              active_band, target_band;

    logic [5:0] source_coarse;
    logic [7:0] source_fine;
    logic       eligible, pending;
    logic [3:0] idle_count, swept_count;

    assign source_coarse = source_stored ? coarses[source] : active_coarse;
    assign source_fine   = source_stored ? fines[source] : active_fine;
    assign active_band = bands[source];
    assign target_band = bands[target];
    assign active_n    = 5'd12 + {1'b0, source, 1'b0};
    assign target_n    = 5'd12 + {1'b0, target, 1'b0};
    assign active_ln   = ln_factor(temp_set, active_band, position(source_coarse, source_fine));
    assign target_ln   = ln_factor(temp_set, target_band, position(coarses[target], fines[target]));
    assign progress_slot = target == PROGRESS_SLOT;

    assign gain_numerator   = {product_num, 10'd0};
    assign gain_denominator = {1'b0, product_den};

    divider #(
        .NUM_WIDTH (41),
        .DEN_WIDTH (32),
        .QUO_WIDTH (13)
    ) gain_divide (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (gain_start),
        .numerator   (gain_numerator),
        .denominator (gain_denominator),
        .busy        (gain_busy),
        .done        (gain_done),
        .quotient    (gain)
    );

    // slope-growth correction
    logic signed [11:0] growth_difference;
    logic [10:0]        growth_size;
    logic signed [12:0] progress_top;
    logic signed [13:0] span_operand;
    logic signed [12:0] exponent;
    logic [11:0]        exponent_size;
    logic signed [14:0] series;
    logic signed [13:0] correction;
    logic signed [14:0] scaled_sum;
    logic [13:0]        scaled_gain;

    assign growth_difference = $signed({1'b0, slope_growth(temp_set, active_band)})
                             - (progress_slot ? 12'sd0 : $signed({1'b0, slope_growth(temp_set, target_band)}));
    assign growth_size       = 11'(growth_difference < 0 ? -growth_difference : growth_difference);
    assign progress_top      = progress[20:8];
    assign span_operand      = (growth_difference < 0) ? -14'(progress_top) : 14'(progress_top);
    assign exponent          = $signed(product_num[23:11]);
    assign exponent_size     = 12'(exponent < 0 ? -exponent : exponent);
    assign series            = 15'(exponent) + $signed({2'b00, product_den[25:13]});
    assign correction        = $signed(product_den[25:12]);

    // The quotient and the correction are both truncated, so one unit is
    // added back to keep the gain from running low.
    assign scaled_sum        = $signed({2'b00, gain}) + 15'(correction) + 15'sd1;
    assign scaled_gain       = (scaled_sum < 0) ? 14'd0 : 14'(scaled_sum);

    logic signed [15:0] untaken;
    logic signed [5:0]  share_steps;
    logic signed [19:0] share;
    logic signed [21:0] progress_next;
    logic signed [19:0] target_code;
    logic signed [19:0] updated;
    logic signed [19:0] equiv_code;

    assign untaken     = moved - $signed(taken[target]);
    assign eligible    = progress_slot || (targets[target] && (target != source || source_stored));
    assign pending     = eligible && untaken != 0;
    assign shadow_idle  = idle_count[3];
    assign shadow_swept = swept_count[3];
    assign share_steps = (untaken > 16'sd31) ? 6'sd31 : (untaken < -16'sd31) ? -6'sd31 : 6'(untaken);
    assign share       = (20'(share_steps) * $signed({6'd0, scaled_gain}) + 20'sd2) >>> 2;
    assign target_code = $signed({4'd0, fines[target], fractions[target]});
    assign updated     = target_code + share;
    assign equiv_code  = $signed({5'd0, equiv, 4'd0});

    // p rises as the ring slows, when the active entry steps down
    assign progress_next = 22'(progress) - 22'(share);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bands        <= '0;
            coarses      <= '0;
            fines        <= '0;
            fractions    <= '0;
            if (PRESET_LOCK) begin
                bands[PRESET_RATIO]   <= PRESET_BAND;
                coarses[PRESET_RATIO] <= PRESET_COARSE;
                fines[PRESET_RATIO]   <= PRESET_FINE;
            end
            clamped      <= 1'b0;
            shadow_state <= SHADOW_PICK;
            target       <= '0;
            moved        <= '0;
            taken        <= '0;
            idle_count   <= '0;
            swept_count  <= 4'd8;
            progress     <= '0;
            gain_start   <= 1'b0;
            slope_num     <= '0;
            slope_den     <= '0;
            factor_num    <= '0;
            factor_den    <= '0;
            product_num   <= '0;
            product_den   <= '0;
            multiply_step <= '0;
        end else begin
            gain_start <= 1'b0;

            if (ends_done) progress <= '0;

            if (shadow_restart) begin
                moved <= 16'(bump);
                taken <= '0;
            end else if (shadow_en && step_up && !step_down) begin
                moved <= moved + 16'(bump) + 16'sd1;
            end else if (shadow_en && step_down && !step_up) begin
                moved <= moved + 16'(bump) - 16'sd1;
            end else begin
                moved <= moved + 16'(bump);
            end

            // a whole pass with nothing to take
            if (shadow_restart || bump != 0 || (shadow_en && step_up != step_down) ||
                shadow_state != SHADOW_PICK || pending)
                idle_count <= '0;
            else if (!idle_count[3])
                idle_count <= idle_count + 4'd1;

            // every slot visited since the last bump
            if (shadow_restart || bump != 0)
                swept_count <= '0;
            else if (!swept_count[3] && ((shadow_state == SHADOW_PICK && !(shadow_en && pending)) ||
                                         shadow_state == SHADOW_APPLY))
                swept_count <= swept_count + 4'd1;

            case (shadow_state)
                SHADOW_PICK: begin
                    if (shadow_en && !shadow_restart && pending)
                        shadow_state <= SHADOW_START;
                    else
                        target <= target + 3'd1;
                end
                SHADOW_START: begin
                    slope_num     <= slopes[active_band];
                    slope_den     <= progress_slot ? PROGRESS_SLOPE : slopes[target_band];
                    factor_num    <= progress_slot ? 15'(active_n) << 4 : 15'(active_n * target_ln);
                    factor_den    <= progress_slot ? 15'(active_ln) : 15'(target_n * active_ln);
                    product_num   <= '0;
                    product_den   <= '0;
                    multiply_step <= '0;
                    shadow_state  <= SHADOW_MULTIPLY;
                end
                SHADOW_MULTIPLY: begin
                    product_num   <= (product_num << 1) + (slope_num[15] ? 31'(factor_num) : 31'd0);
                    product_den   <= (product_den << 1) + (slope_den[15] ? 31'(factor_den) : 31'd0);
                    slope_num     <= slope_num << 1;
                    slope_den     <= slope_den << 1;
                    multiply_step <= multiply_step + 4'd1;
                    if (multiply_step == 4'd15) begin
                        gain_start   <= 1'b1;
                        shadow_state <= SHADOW_WAIT;
                    end
                end
                SHADOW_WAIT: if (gain_done) begin
                    slope_num     <= {growth_size, 5'd0};
                    product_num   <= '0;
                    multiply_step <= '0;
                    shadow_state  <= SHADOW_SPAN;
                end

                // exponent = (growth_a - growth_b) p, x 4096
                SHADOW_SPAN: begin
                    product_num   <= (product_num << 1) + (slope_num[15] ? {{17{span_operand[13]}}, span_operand} : 31'd0);
                    slope_num     <= slope_num << 1;
                    multiply_step <= multiply_step + 4'd1;
                    if (multiply_step == 4'd10) begin
                        product_den   <= '0;
                        multiply_step <= '0;
                        shadow_state  <= SHADOW_SQUARE;
                    end
                end

                // series = exponent + exponent^2 / 2, held in factor_num
                SHADOW_SQUARE: begin
                    multiply_step <= multiply_step + 4'd1;
                    if (multiply_step == 4'd0) begin
                        slope_num <= {exponent_size, 4'd0};
                    end else if (multiply_step == 4'd13) begin
                        factor_num    <= 15'(series);
                        slope_num     <= {gain, 3'd0};
                        product_den   <= '0;
                        multiply_step <= '0;
                        shadow_state  <= SHADOW_SCALE;
                    end else begin
                        product_den <= (product_den << 1) + (slope_num[15] ? 31'(exponent_size) : 31'd0);
                        slope_num   <= slope_num << 1;
                    end
                end

                // correction = gain x series, x 4096
                SHADOW_SCALE: begin
                    product_den   <= (product_den << 1) + (slope_num[15] ? {{16{factor_num[14]}}, factor_num} : 31'd0);
                    slope_num     <= slope_num << 1;
                    multiply_step <= multiply_step + 4'd1;
                    if (multiply_step == 4'd12) shadow_state <= SHADOW_APPLY;
                end

                default: begin
                    shadow_state <= SHADOW_PICK;
                    target       <= target + 3'd1;
                    if (shadow_en && !shadow_restart && progress_slot) begin
                        taken[target] <= 16'(taken[target] + 16'(share_steps));
                        if (progress_next > 22'sd1048575)       progress <= 21'sd1048575;
                        else if (progress_next < -22'sd1048575) progress <= -21'sd1048575;
                        else                                    progress <= 21'(progress_next);
                    end else if (shadow_en && !shadow_restart && eligible) begin
                        taken[target] <= 16'(taken[target] + 16'(share_steps));
                        if (updated >= $signed(20'(190 * 256))) begin
                            if (coarses[target] != 6'd45) begin
                                coarses[target] <= coarses[target] + 6'd1;
                                {fines[target], fractions[target]} <= 16'(updated - equiv_code);
                            end else begin
                                {fines[target], fractions[target]} <= {8'd189, 8'd255};
                                clamped <= 1'b1;
                            end
                        end else if (updated < 0) begin
                            if (coarses[target] != 6'd0) begin
                                coarses[target] <= coarses[target] - 6'd1;
                                {fines[target], fractions[target]} <= 16'(updated + equiv_code);
                            end else begin
                                {fines[target], fractions[target]} <= '0;
                                clamped <= 1'b1;
                            end
                        end else begin
                            {fines[target], fractions[target]} <= 16'(updated);
                        end
                    end
                end
            endcase

            // The active row follows the tracker and has taken every step so
            // far, so it takes only later ones once it becomes a stored source.
            if (mirror) begin
                coarses[active]   <= active_coarse;
                fines[active]     <= active_fine;
                fractions[active] <= 8'd0;
                taken[active]     <= moved;
            end

            if (row_write) begin
                bands[row_index]     <= row_band;
                coarses[row_index]   <= row_coarse;
                fines[row_index]     <= row_fine;
                fractions[row_index] <= 8'd0;
            end

            if (clear_clamped) clamped <= 1'b0;
        end
    end

    // ==========================================================================
    // Sampler trims
    // ==========================================================================
    // A row written at the start of its calibration takes the trims of the
    // row before, because the sampler's null moves little with the ratio
    // and the tracker runs on them until the row's own centring.

    localparam logic [TRIM_BITS-1:0] TRIM_MIDDLE = TRIM_BITS'(1 << (TRIM_BITS - 1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trims_zero <= {7{TRIM_MIDDLE}};
            trims_one  <= {7{TRIM_MIDDLE}};
            if (PRESET_LOCK) begin
                trims_zero[PRESET_RATIO] <= TRIM_BITS'(PRESET_TRIM_ZERO);
                trims_one[PRESET_RATIO]  <= TRIM_BITS'(PRESET_TRIM_ONE);
            end
        end else if (trim_write) begin
            trims_zero[trim_index] <= trim_zero;
            trims_one[trim_index]  <= trim_one;
        end else if (row_write) begin
            trims_zero[row_index] <= (row_index == 3'd0) ? TRIM_MIDDLE : trims_zero[row_index - 3'd1];
            trims_one[row_index]  <= (row_index == 3'd0) ? TRIM_MIDDLE : trims_one[row_index - 3'd1];
        end
    end

endmodule

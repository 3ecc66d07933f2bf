// ------------------------------------------------------------------------------
// tb_logic_parts.sv    directed tests of the logic's parts
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_logic_parts;

    localparam int PERIOD = 4000;

    int passed = 0;
    int failed = 0;

    logic clk = 1'b0;
    logic reset_n = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // inputs move a quarter period after the falling edge
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #(PERIOD / 4);
    endtask

    // ==========================================================================
    // Divider
    // ==========================================================================

    logic        divide_start = 1'b0;
    logic [39:0] numerator = '0;
    logic [23:0] denominator = '0;
    logic        divide_busy, divide_done;
    logic [15:0] quotient;

    divider #(.NUM_WIDTH(40), .DEN_WIDTH(24), .QUO_WIDTH(16)) divide (
        .clk (clk), .reset_n (reset_n), .start (divide_start), .numerator (numerator),
        .denominator (denominator), .busy (divide_busy), .done (divide_done), .quotient (quotient));

    task automatic divide_once(input logic [39:0] top, input logic [23:0] bottom);
        numerator    = top;
        denominator  = bottom;
        divide_start = 1'b1;
        cycles(1);
        divide_start = 1'b0;
        while (!divide_done) cycles(1);
    endtask

    // ==========================================================================
    // Lock detector
    // ==========================================================================

    logic restart = 1'b1;
    logic exact_rise = 1'b1, exact_fall = 1'b1, pol = 1'b0, beat = 1'b0;
    logic lock_ok, slip;

    lock_detect detect (
        .clk (clk), .reset_n (reset_n), .restart (restart), .exact_rise (exact_rise),
        .exact_fall (exact_fall), .pol (pol), .beat (beat), .lock_ok (lock_ok), .slip (slip));

    // ==========================================================================
    // Rotation check
    // ==========================================================================
    // A ring at phase rate `rate` cycles per edge, sampled as signs of stage 0
    // and of stage 2 a third of a cycle later.

    logic              rotation_start = 1'b0;
    logic              early = 1'b0, polarity = 1'b0;
    logic [4:0]        ratio_n = 5'd24;
    logic [15:0]       slope = 16'd27923;
    logic              rotation_busy, rotation_done;
    logic signed [8:0] rotation_steps;
    real               phase = 0.1;
    real               rate = 0.0;

    rotation_check rotation (
        .clk (clk), .reset_n (reset_n), .start (rotation_start), .early (early),
        .pol (polarity), .ratio_n (ratio_n), .slope (slope), .busy (rotation_busy),
        .done (rotation_done), .steps (rotation_steps));

    function automatic logic positive(input real value);
        return (value - $floor(value)) < 0.5;
    endfunction

    always @(posedge clk) begin
        phase   = phase + rate;
        early    <= positive(phase);
        polarity <= positive(phase - 1.0 / 3.0);
    end

    // expected steps: rate x 4 x 5229 x 2^17 / (N^2 slope)
    function automatic real expected_steps(input real cycles_per_edge);
        return cycles_per_edge * 4.0 * 685375488.0 / (real'(ratio_n) * real'(ratio_n) * real'(slope));
    endfunction

    task automatic rotate(input real cycles_per_edge, output int steps);
        rate = cycles_per_edge;
        cycles(3);
        rotation_start = 1'b1;
        cycles(1);
        rotation_start = 1'b0;
        while (!rotation_done) cycles(1);
        steps = rotation_steps;
        rate  = 0.0;
    endtask

    // ==========================================================================
    // Tracker rollover
    // ==========================================================================

    logic       load = 1'b0;
    logic [7:0] preset_fine = 8'd95;
    logic [5:0] preset_coarse = 6'd20;
    logic       bb_early = 1'b0, bb_pol = 1'b0;
    logic       track_en = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] fine;
    logic [5:0] coarse;
    logic       fine_rail, inj_en, step_up, step_down, roll_up, roll_down;
    int         rolls_up = 0, rolls_down = 0, steps_up = 0, steps_down = 0;

    bb_track #(.INJECT_RESET(1'b0)) tracker (
        .clk (clk), .rst_n (rst_n), .inject (1'b1), .track_en (track_en), .load (load),
        .preset_fine (preset_fine), .preset_coarse (preset_coarse), .bb_early (bb_early),
        .bb_pol (bb_pol), .roll_en (1'b1), .equiv (7'd112), .judge (1'b0), .trim_zero (6'd20),
        .trim_one (6'd40), .trim_hold (1'b0), .trim_held (6'd0), .fine (fine), .coarse (coarse),
        .fine_rail (fine_rail), .inj_en (inj_en), .step_up (step_up), .step_down (step_down),
        .roll_up (roll_up), .roll_down (roll_down), .decided (), .decision (), .trim ());

    always @(posedge clk) begin
        if (roll_up)   rolls_up++;
        if (roll_down) rolls_down++;
        if (step_up)   steps_up++;
        if (step_down) steps_down++;
    end

    task automatic track_from(input int code_fine, input int code_coarse, input bit fast,
                              input int decisions);
        track_en      = 1'b0;
        preset_fine   = 8'(code_fine);
        preset_coarse = 6'(code_coarse);
        bb_early      = fast;
        bb_pol        = 1'b0;
        load          = 1'b1;
        cycles(1);
        load       = 1'b0;
        rolls_up   = 0;
        rolls_down = 0;
        steps_up   = 0;
        steps_down = 0;
        cycles(3);
        track_en = 1'b1;
        cycles(16 * 4 * decisions + 4);
        track_en = 1'b0;
        cycles(2);
    endtask

    // ==========================================================================
    // Coarse equivalent
    // ==========================================================================

    logic        learn = 1'b0;
    logic [6:0]  learned = 7'd0;
    logic        equiv_enable = 1'b0;
    logic        equiv_up = 1'b0, equiv_down = 1'b0, equiv_roll_up = 1'b0, equiv_roll_down = 1'b0;
    logic [10:0] equiv;
    logic [6:0]  equiv_whole;

    coarse_equiv #(.INTERVAL(64)) equivalent (
        .clk (clk), .reset_n (reset_n), .learn (learn), .learned (learned),
        .enable (equiv_enable), .step_up (equiv_up), .step_down (equiv_down),
        .roll_up (equiv_roll_up), .roll_down (equiv_roll_down), .equiv (equiv),
        .equiv_whole (equiv_whole));

    // one roll, then `walk` steps inside the next interval, with no steps in
    // the interval before
    task automatic roll_and_walk(input bit upward, input int walk);
        equiv_roll_up   = upward;
        equiv_roll_down = !upward;
        cycles(1);
        equiv_roll_up   = 1'b0;
        equiv_roll_down = 1'b0;
        for (int k = 0; k < (walk < 0 ? -walk : walk); k++) begin
            equiv_up   = walk > 0;
            equiv_down = walk < 0;
            cycles(1);
            equiv_up   = 1'b0;
            equiv_down = 1'b0;
            cycles(3);
        end
        cycles(200);
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    int  steps_fast, steps_slow, steps_still, steps_small;
    real expected;

    initial begin
        cycles(2);
        reset_n = 1'b1;
        rst_n   = 1'b1;
        cycles(2);

        // divider: known answers, both orders, saturation
        divide_once(40'd1000000, 24'd7);
        check(quotient == 16'd65535, "divider saturates when the quotient does not fit");
        divide_once(40'd65535 * 40'd7, 24'd7);
        check(quotient == 16'd65535, "divider 65535 x 7 / 7");
        divide_once(40'd700, 24'd7);
        check(quotient == 16'd100, "divider 700 / 7");
        divide_once(40'd7, 24'd700);
        check(quotient == 16'd0, "divider 7 / 700");
        divide_once(40'd5, 24'd0);
        check(quotient == 16'd65535, "divider by zero saturates");
        for (int k = 0; k < 300; k++) begin
            logic [23:0] bottom;
            logic [39:0] top;
            bottom = 24'($urandom % 16777215 + 1);
            top    = (40'($urandom) * 40'($urandom % 65536 + 1)) % (40'(bottom) << 16);
            divide_once(top, bottom);
            if (quotient != 16'(top / 40'(bottom))) begin
                check(1'b0, $sformatf("divider %0d / %0d gave %0d", top, bottom, quotient));
                break;
            end
        end
        check(1'b1, "divider random operands");

        // lock detector: eight good cycles lock
        restart = 1'b1;
        cycles(2);
        restart = 1'b0;
        cycles(7);
        check(!lock_ok, "not locked after seven good cycles");
        cycles(2);
        check(lock_ok && !slip, "locked after eight good cycles");

        // div_i on the rising capture's edge: rising reads 0 and 2 in turn
        for (int k = 0; k < 40; k++) begin
            exact_rise = 1'b0;
            cycles(1);
            check(lock_ok, "lock held with the rising capture irregular");
        end
        exact_rise = 1'b1;
        check(!slip, "no slip with the rising capture irregular");
        restart = 1'b1;
        cycles(1);
        restart = 1'b0;
        cycles(10);
        for (int k = 0; k < 40; k++) begin
            exact_fall = k % 2;
            cycles(1);
            check(lock_ok, "lock held with the falling capture irregular");
        end
        exact_fall = 1'b1;
        check(!slip, "no slip with the falling capture irregular");

        // both captures off in one cycle
        exact_rise = 1'b0;
        exact_fall = 1'b0;
        cycles(1);
        exact_rise = 1'b1;
        exact_fall = 1'b1;
        cycles(1);
        check(!lock_ok && slip, "both captures off drops lock and reads as a slip");

        // lock point change: one change drops lock, two read as a slip
        restart = 1'b1;
        cycles(1);
        restart = 1'b0;
        cycles(10);
        check(lock_ok, "relocked after restart");
        pol = 1'b1;
        cycles(2);
        check(!lock_ok && !slip, "one lock point change drops lock without a slip");
        cycles(5);
        check(!lock_ok, "lock waits a full window after the change");
        cycles(4);
        check(lock_ok, "locked a window after one change");
        pol = 1'b0;
        cycles(2);
        check(!lock_ok && slip, "second lock point change is a slip");

        // one beat keeps lock, a second inside the window drops it, no slip
        restart = 1'b1;
        cycles(1);
        restart = 1'b0;
        cycles(10);
        beat = 1'b1;
        cycles(3);
        check(lock_ok && !slip, "a single beat keeps lock");
        beat = 1'b0;
        cycles(2);
        check(!lock_ok && !slip, "two beats in a window drop lock without a slip");
        cycles(9);
        check(lock_ok, "locked again a window after the beats");

        // rotation check: sign and size both ways, zero offset
        rotate(0.1, steps_fast);
        rotate(-0.1, steps_slow);
        rotate(0.0, steps_still);
        rotate(0.03, steps_small);
        expected = expected_steps(0.1);
        $display("rotation: %0d and %0d steps at +-0.1 cycle per edge, %0.1f expected; %0d at 0.03 (%0.1f)",
                 steps_fast, steps_slow, expected, steps_small, expected_steps(0.03));
        check(steps_fast > 0 && steps_slow < 0, "rotation sign follows the offset");
        check(steps_fast > 0.85 * expected && steps_fast < 1.15 * expected, "rotation size fast");
        check(-steps_slow > 0.85 * expected && -steps_slow < 1.15 * expected, "rotation size slow");
        check(steps_still == 0, "no rotation, no correction");
        check(steps_small > 0.7 * expected_steps(0.03) && steps_small < 1.3 * expected_steps(0.03),
              "rotation size at a small offset");
        ratio_n = 5'd12;
        rotate(0.1, steps_fast);
        check(steps_fast > 0.85 * expected_steps(0.1) && steps_fast < 1.15 * expected_steps(0.1),
              "rotation size at N = 12");
        ratio_n = 5'd24;

        // rollover up and down with the equivalent, clamp at the last coarse code
        track_from(188, 20, 1'b1, 2);
        check(coarse == 21 && fine == 8'd78 && rolls_up == 1 && steps_up == 2,
              $sformatf("rollover up gave C %0d F %0d", coarse, fine));
        track_from(1, 20, 1'b0, 2);
        check(coarse == 19 && fine == 8'd111 && rolls_down == 1 && steps_down == 2,
              $sformatf("rollover down gave C %0d F %0d", coarse, fine));
        track_from(188, 45, 1'b1, 2);
        check(coarse == 45 && fine == 8'd189 && rolls_up == 0 && steps_up == 1,
              "no rollover past C = 45");
        track_from(1, 0, 1'b0, 2);
        check(coarse == 0 && fine == 8'd0 && rolls_down == 0 && steps_down == 1,
              "no rollover below C = 0");

        // coarse equivalent: learned value, then half the error per rollover
        check(equiv == 11'd1792, "equivalent resets to 112");
        learned = 7'd108;
        learn   = 1'b1;
        cycles(1);
        learn = 1'b0;
        check(equiv == 11'd1728 && equiv_whole == 7'd108, "learned equivalent 108");
        equiv_enable = 1'b1;
        cycles(70);
        roll_and_walk(1'b1, -4);
        check(equiv == 11'd1760, $sformatf("up roll, walk down 4: %0d / 16", equiv));
        roll_and_walk(1'b0, -4);
        check(equiv == 11'd1728, $sformatf("down roll, walk down 4: %0d / 16", equiv));
        roll_and_walk(1'b0, 2);
        check(equiv == 11'd1744, $sformatf("down roll, walk up 2: %0d / 16", equiv));

        if (failed) $display("parts failed");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

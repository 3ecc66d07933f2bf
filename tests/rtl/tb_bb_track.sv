// ------------------------------------------------------------------------------
// tb_bb_track.sv    self-checking testbench of fine tracking
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_bb_track;

    localparam int DROP_PERIOD = 16;
    localparam int THRESHOLD   = 4;
    localparam int PERIOD      = 4000;
    localparam int SETTLE      = 100;
    localparam int LATENCY     = 3;
    localparam int STEP_CYCLES = DROP_PERIOD * THRESHOLD + LATENCY;

    int passed = 0;
    int failed = 0;

    // ==========================================================================
    // Devices under test
    // ==========================================================================
    // The tracker and the spreader are driven directly.

    logic       clk = 1'b0;
    logic       rst_n;
    logic       inject = 1'b1;
    logic       track_en = 1'b0;
    logic       load = 1'b0;
    logic [7:0] preset_fine = 8'd0;
    logic [5:0] preset_coarse = 6'd0;
    logic       bb_early = 1'b0;
    logic       bb_pol = 1'b0;
    logic [7:0] fine;
    logic [5:0] coarse;
    logic       fine_rail;
    logic       inj_en;

    bb_track #(.DROP_PERIOD(DROP_PERIOD), .THRESHOLD(THRESHOLD)) tracker (
        .clk           (clk),
        .rst_n         (rst_n),
        .inject        (inject),
        .track_en      (track_en),
        .load          (load),
        .preset_fine   (preset_fine),
        .preset_coarse (preset_coarse),
        .bb_early      (bb_early),
        .bb_pol        (bb_pol),
        .roll_en       (1'b0),
        .equiv         (7'd112),
        .judge         (1'b0),
        .trim_zero     (6'd20),
        .trim_one      (6'd40),
        .trim_hold     (1'b0),
        .trim_held     (6'd0),
        .fine          (fine),
        .coarse        (coarse),
        .fine_rail     (fine_rail),
        .inj_en        (inj_en),
        .step_up       (),
        .step_down     (),
        .roll_up       (),
        .roll_down     (),
        .decided       (),
        .decision      (),
        .trim          ()
    );

    logic [7:0] spread_fine = 8'd0;
    logic [5:0] spread_coarse = 6'd0;
    logic [5:0] fine0, fine1, fine2;
    logic [3:0] coarse0, coarse1, coarse2;

    code_spread spread (
        .clk     (clk),
        .rst_n   (rst_n),
        .fine    (spread_fine),
        .coarse  (spread_coarse),
        .fine0   (fine0),
        .fine1   (fine1),
        .fine2   (fine2),
        .coarse0 (coarse0),
        .coarse1 (coarse1),
        .coarse2 (coarse2)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Sampler
    // ==========================================================================
    // Both results settle SETTLE after the rising edge and hold for the cycle,
    // as the sense-amplifier latches do. An edge fired with inj_en low
    // reports early_dropped, a pulsed edge reports early_pulsed.

    bit early_dropped = 1'b0;
    bit early_pulsed  = 1'b0;
    bit pol_level     = 1'b0;
    int edges         = 0;
    int drop_count    = 0;
    int last_drop     = 0;
    int drop_gap      = 0;
    bit dropped;

    always @(posedge clk) begin
        dropped = (inj_en === 1'b0);
        edges++;
        if (dropped) begin
            drop_count++;
            drop_gap  = edges - last_drop;
            last_drop = edges;
        end
        #(SETTLE);
        bb_early = dropped ? early_dropped : early_pulsed;
        bb_pol   = pol_level;
    end

    // ==========================================================================
    // Monitors
    // ==========================================================================
    // inj_en may move only on a falling clock edge, or at once when reset is
    // asserted.

    int inj_en_moves  = 0;
    int inj_en_misses = 0;

    always @(inj_en) begin
        if ($time > 0 && rst_n === 1'b1) begin
            inj_en_moves++;
            if (clk !== 1'b0 || ($time % PERIOD) != 0) begin
                inj_en_misses++;
                $display("inj_en moved away from a falling edge at %0t ps", $time);
            end
        end
    end

    // ==========================================================================
    // Helpers
    // ==========================================================================

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // Reduction XOR is unknown when any bit is. Icarus gives a wrong
    // $isunknown for some concatenations, so it is not used here.
    function automatic bit known(input logic [63:0] value);
        return (^value) !== 1'bx;
    endfunction

    // Inputs change a quarter period after the falling edge, away from both
    // the rising edge and the falling edge that launches inj_en.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #(PERIOD / 4);
    endtask

    // Stage share counted, not divided: the number of j in 1..code with
    // (j + stage) a multiple of 3.
    function automatic int counted_share(input int code, input int stage);
        int total = 0;
        for (int j = 1; j <= code; j++)
            if ((j + stage) % 3 == 0) total++;
        return total;
    endfunction

    task automatic preset(input int code_fine, input int code_coarse);
        track_en      = 1'b0;
        preset_fine   = 8'(code_fine);
        preset_coarse = 6'(code_coarse);
        load          = 1'b1;
        cycles(1);
        load          = 1'b0;
    endtask

    // The same result on every edge, set three cycles ahead so the
    // synchronisers hold it when tracking starts.
    task automatic sampler(input bit early, input bit pol);
        early_dropped = early;
        early_pulsed  = early;
        pol_level     = pol;
        cycles(3);
    endtask

    task automatic check_spread(input int code_fine, input int code_coarse,
                                input string name);
        spread_fine   = 8'(code_fine);
        spread_coarse = 6'(code_coarse);
        cycles(1);
        check(fine0 == counted_share(code_fine, 0) &&
              fine1 == counted_share(code_fine, 1) &&
              fine2 == counted_share(code_fine, 2) &&
              coarse0 == counted_share(code_coarse, 0) &&
              coarse1 == counted_share(code_coarse, 1) &&
              coarse2 == counted_share(code_coarse, 2) &&
              fine0 + fine1 + fine2 == code_fine &&
              coarse0 + coarse1 + coarse2 == code_coarse,
              $sformatf("%s F=%0d C=%0d", name, code_fine, code_coarse));
    endtask

    // ==========================================================================
    // Reference model of the tracker
    // ==========================================================================
    // The model keeps its own drop schedule, predicts inj_en at every rising
    // edge and counts a decision only three edges after a predicted drop.

    int  model_fine;
    int  model_count;
    int  model_slot;
    bit  model_inj_en;
    bit  model_fast;
    bit  model_tracking;
    bit  compare = 1'b0;
    bit  model_ok = 1'b1;
    bit  schedule_ok = 1'b1;
    logic [1:0] model_early;
    logic [1:0] model_pol;
    logic [2:0] model_drops;

    always @(posedge clk) begin
        if (compare) begin
            if (inj_en !== model_inj_en) schedule_ok = 1'b0;
            model_fast     = model_early[1] ^ model_pol[1];
            model_tracking = track_en && !load;
            if (load) begin
                model_fine  = (preset_fine > 189) ? 189 : preset_fine;
                model_count = 0;
            end else if (!track_en) begin
                model_count = 0;
            end else if (model_drops[2]) begin
                model_count += model_fast ? 1 : -1;
                if (model_count == THRESHOLD) begin
                    model_count = 0;
                    if (model_fine < 189) model_fine++;
                end else if (model_count == -THRESHOLD) begin
                    model_count = 0;
                    if (model_fine > 0) model_fine--;
                end
            end
            model_drops = model_tracking ? {model_drops[1:0], !model_inj_en} : 3'b000;
            model_slot  = model_tracking ? (model_slot + 1) % DROP_PERIOD : 0;
            model_early = {model_early[0], bb_early};
            model_pol   = {model_pol[0], bb_pol};
        end
    end

    always @(negedge clk) begin
        if (compare) begin
            model_inj_en = !(track_en && !load && model_slot == DROP_PERIOD - 1);
            #1;
            if (fine != model_fine) model_ok = 1'b0;
        end
    end

    // ==========================================================================
    // Cases
    // ==========================================================================

    initial begin
        int steps_at;
        int moved;
        int drops_before;
        int fine_before;

        // rst_n falls from unknown at time 0, as the cosim shim drives it
        rst_n = 1'b0;

        // reset before any clock edge
        #(PERIOD / 8);
        check(known({fine, coarse, fine_rail, inj_en}), "tracker known in reset");
        check(known({fine0, fine1, fine2, coarse0, coarse1, coarse2}),
              "spread known in reset");
        check(fine == 95 && coarse == 23 && !fine_rail, "tracker reset code");
        check(inj_en === 1'b1, "injection on in reset");

        // release loads the preset
        preset_fine   = 8'd120;
        preset_coarse = 6'd12;
        cycles(1);
        rst_n = 1'b1;
        cycles(4);
        check(known({fine, coarse, fine_rail, inj_en}), "tracker known after release");
        check(fine == 120 && coarse == 12, "tracker preset at release");

        // no drop while tracking is off
        drops_before = drop_count;
        cycles(4 * DROP_PERIOD);
        check(drop_count == drops_before && inj_en === 1'b1,
              "injection on while tracking is off");

        // sign at both lock points
        for (int early = 0; early < 2; early++) begin
            for (int pol = 0; pol < 2; pol++) begin
                sampler(early[0], pol[0]);
                preset(100, 20);
                track_en = 1'b1;
                cycles(STEP_CYCLES + 2);
                track_en = 1'b0;
                check(fine == ((early ^ pol) ? 101 : 99),
                      $sformatf("sign early=%0d pol=%0d", early, pol));
            end
        end

        // exact drop cadence and step timing, both directions
        for (int direction = 0; direction < 2; direction++) begin
            sampler(direction[0], 1'b0);
            preset(50, 20);
            cycles(1);
            drops_before = drop_count;
            track_en = 1'b1;
            steps_at = 0;
            for (int n = 1; n <= STEP_CYCLES + 4 && steps_at == 0; n++) begin
                cycles(1);
                if (fine != 50) steps_at = n;
            end
            check(steps_at == STEP_CYCLES,
                  $sformatf("step direction %0d after %0d cycles", direction, steps_at));
            check(fine == (direction ? 51 : 49),
                  $sformatf("step direction %0d size", direction));
            check(drop_count - drops_before == THRESHOLD,
                  $sformatf("drops before the step %0d", drop_count - drops_before));
            check(edges - last_drop == LATENCY,
                  $sformatf("step %0d edges after its drop", edges - last_drop));
            cycles(10 * DROP_PERIOD);
            track_en = 1'b0;
            check(drop_count - drops_before == THRESHOLD + 10 && drop_gap == DROP_PERIOD,
                  $sformatf("drop cadence %0d drops, gap %0d",
                            drop_count - drops_before, drop_gap));
        end
        check(inj_en_moves > 0 && inj_en_misses == 0,
              $sformatf("inj_en moved %0d times, %0d away from the falling edge",
                        inj_en_moves, inj_en_misses));

        // pulsed edges carry the wrong sign and must be ignored
        for (int pol = 0; pol < 2; pol++) begin
            for (int direction = 0; direction < 2; direction++) begin
                early_dropped = direction[0] ^ pol[0];
                early_pulsed  = !early_dropped;
                pol_level     = pol[0];
                cycles(3);
                preset(100, 20);
                track_en = 1'b1;
                cycles(3 * DROP_PERIOD * THRESHOLD + LATENCY);
                track_en = 1'b0;
                check(fine == (direction ? 103 : 97),
                      $sformatf("dropped edges only, pol=%0d direction %0d gave F=%0d",
                                pol, direction, fine));
            end
        end

        // decisions that cancel on dropped edges, every pulsed edge fast
        early_pulsed = 1'b1;
        pol_level    = 1'b0;
        preset(100, 20);
        track_en = 1'b1;
        for (int n = 0; n < 24; n++) begin
            early_dropped = n[0];
            cycles(DROP_PERIOD);
        end
        track_en = 1'b0;
        check(fine == 100, "fast pulsed edges do not move F");

        // a pause clears the count
        sampler(1'b1, 1'b0);
        preset(50, 20);
        track_en = 1'b1;
        cycles((THRESHOLD - 1) * DROP_PERIOD + LATENCY + 1);
        track_en = 1'b0;
        cycles(1);
        track_en = 1'b1;
        cycles((THRESHOLD - 1) * DROP_PERIOD + LATENCY + 1);
        track_en = 1'b0;
        check(fine == 50, "pause clears the count");

        // injection off entirely
        sampler(1'b1, 1'b0);
        preset(50, 20);
        inject = 1'b0;
        track_en = 1'b1;
        cycles(1);
        check(inj_en === 1'b0, "injection off");
        cycles(4 * STEP_CYCLES);
        check(fine == 50 && inj_en === 1'b0, "no tracking with injection off");
        inject = 1'b1;
        cycles(1);
        check(inj_en === 1'b1, "injection back on");
        cycles(STEP_CYCLES);
        track_en = 1'b0;
        check(fine == 51, "tracking resumes with injection");

        // clamp at both rails
        sampler(1'b0, 1'b0);
        preset(1, 20);
        check(!fine_rail, "rail clear at 1");
        track_en = 1'b1;
        cycles(STEP_CYCLES + 2);
        check(fine == 0 && fine_rail, "slow reaches 0 with rail");
        cycles(3 * STEP_CYCLES);
        track_en = 1'b0;
        check(fine == 0 && fine_rail, "clamped at 0");

        sampler(1'b1, 1'b0);
        track_en = 1'b1;
        cycles(STEP_CYCLES + 2);
        track_en = 1'b0;
        check(fine == 1 && !fine_rail, "leaves 0 when fast");

        preset(188, 20);
        track_en = 1'b1;
        cycles(STEP_CYCLES + 2);
        check(fine == 189 && fine_rail, "fast reaches 189 with rail");
        cycles(3 * STEP_CYCLES);
        track_en = 1'b0;
        check(fine == 189 && fine_rail, "clamped at 189");

        sampler(1'b1, 1'b1);
        track_en = 1'b1;
        cycles(STEP_CYCLES + 2);
        track_en = 1'b0;
        check(fine == 188 && !fine_rail, "leaves 189 when slow");

        preset(250, 60);
        check(fine == 189 && coarse == 45, "preset clamped");

        // random signs against the model
        preset(95, 20);
        model_fine   = 95;
        model_count  = 0;
        model_slot   = 0;
        model_inj_en = 1'b1;
        model_drops  = 3'b000;
        model_early  = {bb_early, bb_early};
        model_pol    = {bb_pol, bb_pol};
        compare      = 1'b1;
        moved        = 0;
        for (int n = 0; n < 40000; n++) begin
            // bias drifts so the code walks both ways
            early_dropped = ($urandom % 100) < ((n / 5000) % 2 ? 25 : 75);
            early_pulsed  = $urandom % 2;
            pol_level     = (n / 10000) % 2;
            track_en = ($urandom % 400) != 0;
            load     = ($urandom % 6000) == 0;
            preset_fine = 8'($urandom % 256);
            if (fine != 95) moved++;
            cycles(1);
        end
        load     = 1'b0;
        track_en = 1'b0;
        cycles(2);
        compare = 1'b0;
        check(model_ok, "random signs match the model");
        check(schedule_ok, "random run drop schedule matches the model");
        check(moved > 1000, "random run moved the code");
        check(inj_en_misses == 0, "inj_en on the falling edge in the random run");

        // spreading in both orders
        for (int code = 0; code <= 189; code++)
            check_spread(code, 45 - code % 46, "spread rising");
        for (int code = 189; code >= 0; code--)
            check_spread(code, code % 46, "spread falling");
        check_spread(0,   0,  "spread zero");
        check_spread(189, 45, "spread top");
        check(fine0 == 63 && fine1 == 63 && fine2 == 63 &&
              coarse0 == 15 && coarse1 == 15 && coarse2 == 15, "spread top values");
        check_spread(2, 1, "spread low");
        check(fine0 == 0 && fine1 == 1 && fine2 == 1 &&
              coarse0 == 0 && coarse1 == 0 && coarse2 == 1, "spread low values");
        check_spread(188, 44, "spread high");
        check(fine0 == 62 && fine1 == 63 && fine2 == 63 &&
              coarse0 == 14 && coarse1 == 15 && coarse2 == 15, "spread high values");

        // reset while a pulse is dropped turns injection back on at once
        sampler(1'b1, 1'b0);
        preset(60, 20);
        track_en = 1'b1;
        while (inj_en !== 1'b0) @(clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(inj_en === 1'b1, "reset during a drop");
        cycles(2);
        rst_n = 1'b1;
        cycles(4);

        // reset again mid-run
        spread_fine = 8'd7;
        track_en    = 1'b1;
        cycles(2);
        rst_n = 1'b0;
        #(PERIOD / 8);
        check(fine == 95 && inj_en === 1'b1 &&
              fine0 == 31 && fine1 == 32 && fine2 == 32, "reset mid-run");

        if (failed) $fatal(1);
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule

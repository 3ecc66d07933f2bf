// ------------------------------------------------------------------------------
// model_checks.sv    open-loop checks of the analog model
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module model_checks;

    import ring_fit::*;
    import free_run::*;
    import bench_report::*;

    localparam int  PERIOD_PS = 4000;
    localparam real F_REF_GHZ = 0.25;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic [3:0] coarse0, coarse1, coarse2, div_m;
    logic [5:0] fine0, fine1, fine2;
    logic [1:0] bias;
    logic       pd, inj_en, sel_ring, out_en, park, dead;
    int         fit;
    real        temp, scale;
    real        skew = 0.0, jitter = 0.0;
    logic [6:0] trim = 7'd64;
    real        null_zero = -0.5, null_one = -0.5, trim_step = 0.5;
    real        pol_up = 1.0 / 3.0, pol_down = 5.0 / 6.0, pol_up_move = 0.0, pol_down_move = 0.0;
    logic       fd_up, fd_beat, bb_early, bb_pol, div_i, div_q;
    logic       ref_selected, ring_selected, running;

    always begin
        wait (clock_on);
        #(PERIOD_PS / 2) clk = ~clk;
    end

    analog_model dut (.*);

    // ==========================================================================
    // Divider monitors
    // ==========================================================================
    // Each is switched on and off by a flag, because a fork branch disabled
    // by name from its sibling never returns in Verilator 5.046. A fall is
    // checked only after a rise seen with the flag set.

    logic quadrature = 1'b0;
    logic counting   = 1'b0;
    logic risen      = 1'b0;
    int   rises, edges;

    always @(posedge div_i) begin
        risen = quadrature;
        if (quadrature) begin
            rises++;
            #1 check(div_q === 1'b0, "div_q is high at div_i rising");
        end
    end

    always @(negedge div_i)
        if (quadrature && risen) #1 check(div_q === 1'b1, "div_q is low at div_i falling");

    always @(div_i) if (counting) edges++;

    // ==========================================================================
    // Helpers
    // ==========================================================================

    task automatic set_codes(input int c, input int f);
        coarse0 = 4'((c + 0) / 3);
        coarse1 = 4'((c + 1) / 3);
        coarse2 = 4'((c + 2) / 3);
        fine0   = 6'((f + 0) / 3);
        fine1   = 6'((f + 1) / 3);
        fine2   = 6'((f + 2) / 3);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #200;
    endtask

    // mean ring frequency over whole reference cycles, injection off
    task automatic measure_ghz(input int count, output real ghz);
        real start;
        repeat (4) @(posedge clk);
        #1 start = dut.ring.edge_theta;
        repeat (count) @(posedge clk);
        #1 ghz = (dut.ring.edge_theta - start) / (count * PERIOD_PS * 1.0e-3);
    endtask

    // ring exactly at target_ghz times ratio
    task automatic tune(input int band, input int c, input int f, input real target_ghz,
                        input real ratio);
        bias = 2'(band);
        set_codes(c, f);
        scale = target_ghz * ratio / free_ghz(fit, band, 112.0 * c + f, temp);
    endtask

    // place the ring's phase at lock point plus error on a later edge,
    // with the ring at a whole multiple of the reference
    task automatic place_phase(input real point, input real error);
        real now;
        @(posedge clk);
        #1 now = dut.ring.edge_theta;
        dut.ring.shift(point + error - (now - $floor(now)));
        repeat (2) @(posedge clk);
        #200;
    endtask

    function automatic real wrap_error(input real phase);
        return phase - $floor(2.0 * phase + 0.5) / 2.0;
    endfunction

    // ==========================================================================
    // Cases
    // ==========================================================================

    task automatic frequency_case();
        real ghz;
        open_case("model_frequency");
        scale  = 1.0;
        inj_en = 1'b0;

        fit = SS; temp = -20.0; bias = 2'd0; set_codes(23, 95);
        measure_ghz(20, ghz);
        check(ghz > 4.832 * 0.998 && ghz < 4.832 * 1.002,
              $sformatf("ss band 0 -20 C at C 23 F 95 gave %0.4f GHz, not 4.832", ghz));

        fit = FF; temp = 110.0; bias = 2'd3; set_codes(45, 189);
        measure_ghz(20, ghz);
        check(ghz > 2.137 * 0.998 && ghz < 2.137 * 1.002,
              $sformatf("ff band 3 110 C at C 45 F 189 gave %0.4f GHz, not 2.137", ghz));

        fit = TT; temp = 45.0; bias = 2'd2; set_codes(0, 0);
        measure_ghz(20, ghz);
        check(ghz > 7.122 * 0.998 && ghz < 7.122 * 1.002,
              $sformatf("tt band 2 45 C at C 0 F 0 gave %0.4f GHz, not 7.122", ghz));

        temp = -20.0; bias = 2'd1; set_codes(5, 111);
        measure_ghz(20, ghz);
        check(ghz > 7.426 * 0.998 && ghz < 7.426 * 1.002,
              $sformatf("tt band 1 -20 C at C 5 F 111 gave %0.4f GHz, not 7.426", ghz));

        temp = 110.0; bias = 2'd2; set_codes(23, 95);
        measure_ghz(20, ghz);
        check(ghz > 3.441 * 0.998 && ghz < 3.441 * 1.002,
              $sformatf("tt band 2 110 C at C 23 F 95 gave %0.4f GHz, not 3.441", ghz));

        // halfway in temperature, ln f halfway
        fit = SS; temp = 77.5; bias = 2'd0; set_codes(0, 0);
        measure_ghz(20, ghz);
        check(ghz > $sqrt(6.780 * 6.303) * 0.998 && ghz < $sqrt(6.780 * 6.303) * 1.002,
              $sformatf("ss band 0 77.5 C at C 0 F 0 gave %0.4f GHz, not %0.4f", ghz,
                        $sqrt(6.780 * 6.303)));

        // sums of the three stages' codes: one fine step on stage 2 alone
        fit = TT; temp = 25.0; bias = 2'd2; set_codes(23, 95);
        fine2 = fine2 + 6'd1;
        measure_ghz(20, ghz);
        check(ghz < free_ghz(TT, 2, 2671.0, 25.0) && ghz > free_ghz(TT, 2, 2672.5, 25.0),
              $sformatf("one step on stage 2 gave %0.5f GHz, not one fine step below %0.5f",
                        ghz, free_ghz(TT, 2, 2671.0, 25.0)));
        close_case();
    endtask

    task automatic lag_case();
        real x_before, x_after;
        open_case("model_code_lag");
        fit = TT; temp = 25.0; bias = 2'd2; scale = 1.0; inj_en = 1'b0;
        set_codes(5, 111);
        cycles(3);
        @(negedge clk);
        set_codes(23, 95);
        @(posedge clk);
        #(dut.ring.LAG_PS + 1.0);
        x_after = dut.ring.x_at($realtime);
        check(x_after > 671.0 + 2000.0 * 0.62 && x_after < 671.0 + 2000.0 * 0.645,
              $sformatf("code one lag constant after a step of 2000 reads %0.1f, not 1935", x_after));
        #(4.0 * dut.ring.LAG_PS);
        x_before = dut.ring.x_at($realtime);
        check(x_before > 2671.0 - 2000.0 * 0.008 && x_before < 2671.0 - 2000.0 * 0.005,
              $sformatf("code five lag constants after a step reads %0.1f, not 2657.5", x_before));
        close_case();
    endtask

    task automatic detector_case();
        int   toggles;
        logic last_beat;
        open_case("model_fd_rot");
        fit = TT; temp = 25.0; inj_en = 1'b0; div_m = 4'd12;

        tune(2, 5, 111, 6.0, 1.04);
        cycles(120);
        check(fd_up === 1'b1, "4% fast at N 24 does not read up");

        tune(2, 5, 111, 6.0, 0.96);
        toggles = 0;
        cycles(40);
        last_beat = fd_beat;
        repeat (200) begin
            cycles(1);
            if (fd_beat !== last_beat) toggles++;
            last_beat = fd_beat;
        end
        check(fd_up === 1'b0, "4% slow at N 24 does not read down");
        check(toggles >= 12 && toggles <= 20,
              $sformatf("a 10 MHz divided beat gave %0d beat changes in 200 cycles, not 16", toggles));

        // twice the target reads as no beat, just under it as slow
        tune(2, 5, 111, 6.0, 2.0);
        cycles(20);
        last_beat = fd_beat;
        toggles = 0;
        repeat (100) begin
            cycles(1);
            if (fd_beat !== last_beat) toggles++;
            last_beat = fd_beat;
        end
        check(toggles == 0, $sformatf("2x the target gave %0d beat changes, not none", toggles));

        tune(2, 5, 111, 6.0, 2.0 * 1.04);
        cycles(120);
        check(fd_up === 1'b1, "2x plus 4% does not alias to up");
        tune(2, 5, 111, 6.0, 2.0 * 0.96);
        cycles(120);
        check(fd_up === 1'b0, "2x minus 4% does not alias to down");
        close_case();
    endtask

    task automatic divider_case();
        open_case("model_divider");
        fit = TT; temp = 25.0; inj_en = 1'b0; div_m = 4'd9;
        tune(2, 5, 111, 4.5, 1.25);
        cycles(10);
        rises      = 0;
        quadrature = 1'b1;
        cycles(400);
        quadrature = 1'b0;
        // 4.5 GHz x 1.25 / 18 is 1.25 times the reference
        check(rises >= 499 && rises <= 501, $sformatf("div_i rose %0d times in 400 cycles, not 500", rises));
        close_case();
    endtask

    task automatic sampler_case();
        open_case("model_sampler");
        fit = TT; temp = 25.0; inj_en = 1'b0; div_m = 4'd12;
        tune(2, 5, 111, 6.0, 1.0);
        cycles(10);

        place_phase(0.0, 0.02);
        check(bb_pol === 1'b0 && (bb_early ^ bb_pol) === 1'b1, "early at lock point 0 is not fast");
        place_phase(0.0, -0.02);
        check(bb_pol === 1'b0 && (bb_early ^ bb_pol) === 1'b0, "late at lock point 0 is not slow");
        place_phase(0.5, 0.02);
        check(bb_pol === 1'b1 && (bb_early ^ bb_pol) === 1'b1, "early at lock point 1 is not fast");
        place_phase(0.5, -0.02);
        check(bb_pol === 1'b1 && (bb_early ^ bb_pol) === 1'b0, "late at lock point 1 is not slow");

        // a pulsed edge reads fast whatever the phase
        @(negedge clk) inj_en = 1'b1;
        @(posedge clk) #200;
        check((bb_early ^ bb_pol) === 1'b1, "a pulsed edge does not read fast");
        @(negedge clk) inj_en = 1'b0;

        // Nulls of -3 and +2 ps at the two lock points, 0.006 cycle a ps at
        // 6 GHz, then the trim 8 codes up with either sign of its step.
        null_zero = -3.0;
        null_one  = 2.0;
        place_phase(0.0, -0.012);
        check((bb_early ^ bb_pol) === 1'b1, "-2 ps reads slow against a -3 ps null at lock point 0");
        place_phase(0.0, -0.024);
        check((bb_early ^ bb_pol) === 1'b0, "-4 ps reads fast against a -3 ps null at lock point 0");
        place_phase(0.5, 0.006);
        check(bb_pol === 1'b1 && (bb_early ^ bb_pol) === 1'b0, "+1 ps reads fast against a +2 ps null at lock point 1");
        place_phase(0.5, 0.018);
        check(bb_pol === 1'b1 && (bb_early ^ bb_pol) === 1'b1, "+3 ps reads slow against a +2 ps null at lock point 1");
        trim = 7'd72;
        place_phase(0.0, 0.0);
        check((bb_early ^ bb_pol) === 1'b0, "trim +8 codes of +0.5 ps did not move the null past 0 ps");
        place_phase(0.0, 0.012);
        check((bb_early ^ bb_pol) === 1'b1, "trim +8 codes of +0.5 ps moved the null past +2 ps");
        trim_step = -0.5;
        place_phase(0.0, -0.036);
        check((bb_early ^ bb_pol) === 1'b1, "trim +8 codes of -0.5 ps did not move the null below -6 ps");
        place_phase(0.0, -0.048);
        check((bb_early ^ bb_pol) === 1'b0, "trim +8 codes of -0.5 ps moved the null below -8 ps");
        trim      = 7'd64;
        trim_step = 0.5;
        null_zero = -0.5;
        null_one  = -0.5;

        // bb_pol turning 1 and 0 0.139 cycle (23 ps at 6 GHz) before each
        // lock point, the up flip moving 0.4 ps a code and the down flip 0.2.
        // Code 127 carries the up flip past lock point 1 at 6 GHz but not at
        // 3 GHz, and the down flip stays short of lock point 0.
        pol_up        = 0.5 - 0.139;
        pol_down      = 1.0 - 0.139;
        pol_up_move   = 0.4;
        pol_down_move = 0.2;
        place_phase(0.5, 0.0);
        check(bb_pol === 1'b1, "bb_pol is not 1 at lock point 1 at code 64");
        trim = 7'd127;
        place_phase(0.5, 0.0);
        check(bb_pol === 1'b0, "code 127 did not carry the up flip past lock point 1 at 6 GHz");
        place_phase(0.0, 0.0);
        check(bb_pol === 1'b0, "code 127 carried the down flip of 0.2 ps a code past lock point 0");
        place_phase(0.5, 0.0135);
        check(bb_pol === 1'b1, "code 127 moved the up flip more than 63 x 0.4 ps");
        trim = 7'd0;
        place_phase(0.5, 0.0);
        check(bb_pol === 1'b1, "code 0 turned bb_pol at lock point 1");
        place_phase(0.0, -0.2128);
        check(bb_pol === 1'b0, "code 0 did not move the down flip 64 x 0.2 ps earlier");
        place_phase(0.0, -0.2188);
        check(bb_pol === 1'b1, "code 0 moved the down flip more than 64 x 0.2 ps earlier");
        tune(2, 5, 111, 3.0, 1.0);
        div_m = 4'd6;
        cycles(10);
        trim = 7'd127;
        place_phase(0.5, 0.0);
        check(bb_pol === 1'b1, "code 127 carried the up flip past lock point 1 at 3 GHz");
        trim          = 7'd64;
        div_m         = 4'd12;
        pol_up        = 1.0 / 3.0;
        pol_down      = 5.0 / 6.0;
        pol_up_move   = 0.0;
        pol_down_move = 0.0;
        close_case();
    endtask

    // sector order: (1,0) (1,1) (0,1) (0,0) as the phase grows
    function automatic int sector(input logic early, input logic pol);
        case ({early, pol})
            2'b10: return 0;
            2'b11: return 1;
            2'b01: return 2;
            default: return 3;
        endcase
    endfunction

    task automatic rotation(input real offset_mhz, output int forward, output int backward);
        int last, now;
        tune(2, 5, 111, 6.0, 1.0 + offset_mhz * 1.0e-3 / 6.0);
        cycles(3);
        last = sector(bb_early, bb_pol);
        forward = 0;
        backward = 0;
        repeat (60) begin
            cycles(1);
            now = sector(bb_early, bb_pol);
            if (now == (last + 1) % 4)      forward++;
            else if (last == (now + 1) % 4) backward++;
            else if (now != last)           backward += 100;
            last = now;
        end
    endtask

    task automatic rotation_case();
        int forward, backward;
        open_case("model_rotation");
        fit = TT; temp = 25.0; inj_en = 1'b0; div_m = 4'd12;
        rotation(30.0, forward, backward);
        check(forward >= 25 && backward == 0,
              $sformatf("30 MHz fast gave %0d forward and %0d backward sector steps", forward, backward));
        rotation(-30.0, forward, backward);
        check(backward >= 25 && forward == 0,
              $sformatf("30 MHz slow gave %0d forward and %0d backward sector steps", forward, backward));
        close_case();
    endtask

    // error at the last of count pulsed edges, and the lock points slipped
    task automatic pull_run(input real offset_mhz, input int count, output real error,
                            output int slips);
        real phase, last;
        tune(2, 5, 111, 6.0, 1.0 + offset_mhz * 1.0e-3 / 6.0);
        @(negedge clk) inj_en = 1'b1;
        cycles(30);
        slips = 0;
        last  = dut.ring.edge_theta;
        phase = 0.0;
        repeat (count) begin
            cycles(1);
            phase = phase + dut.ring.edge_theta - last - 24.0;
            last  = dut.ring.edge_theta;
            if (phase > 0.25 || phase < -0.25) begin
                slips++;
                phase = phase - $floor(2.0 * phase + 0.5) / 2.0;
            end
        end
        error = wrap_error(dut.ring.edge_theta);
        @(negedge clk) inj_en = 1'b0;
    endtask

    // An offset df is held where the pull takes back df / f_ref a cycle,
    // and the pull's peak bounds the offset that holds.
    task automatic pull_case();
        real error, hold, edge_mhz;
        int  slips;
        open_case("model_pull");
        fit = TT; temp = 25.0; div_m = 4'd12;
        hold     = 10.0 / 250.0 / dut.ring.PULL_SLOPE;
        edge_mhz = dut.ring.PULL_PEAK * 250.0;

        pull_run(10.0, 100, error, slips);
        check(slips == 0 && error > hold * 0.94 && error < hold * 1.06,
              $sformatf("10 MHz fast held %0.4f cycle with %0d slips, not %0.4f", error, slips, hold));
        pull_run(-10.0, 100, error, slips);
        check(slips == 0 && error < -hold * 0.94 && error > -hold * 1.06,
              $sformatf("10 MHz slow held %0.4f cycle with %0d slips, not %0.4f", error, slips, -hold));
        pull_run(0.95 * edge_mhz, 200, error, slips);
        check(slips == 0, $sformatf("%0.1f MHz fast slipped %0d times", 0.95 * edge_mhz, slips));
        pull_run(-1.05 * edge_mhz, 200, error, slips);
        check(slips > 0, $sformatf("%0.1f MHz slow did not slip", 1.05 * edge_mhz));
        pull_run(2.0 * edge_mhz, 200, error, slips);
        check(slips >= 10, $sformatf("%0.1f MHz fast slipped only %0d times in 200 cycles",
                                     2.0 * edge_mhz, slips));
        close_case();
    endtask

    task automatic switch_case();
        open_case("model_out_buf");
        fit = TT; temp = 25.0; inj_en = 1'b0; scale = 1.0; div_m = 4'd12;
        out_en = 1'b1; park = 1'b0; pd = 1'b0;
        sel_ring = 1'b0;
        cycles(4);
        check(ref_selected === 1'b1 && ring_selected === 1'b0, "the reference is not selected");
        sel_ring = 1'b1;
        cycles(4);
        check(ref_selected === 1'b0 && ring_selected === 1'b1, "the running ring is not selected");

        // a stopped ring holds the switch until park
        pd = 1'b1;
        cycles(2);
        sel_ring = 1'b0;
        cycles(10);
        check(ref_selected === 1'b0 && ring_selected === 1'b1, "a stopped ring released the switch");
        park = 1'b1;
        cycles(3);
        check(ref_selected === 1'b1 && ring_selected === 1'b0, "park did not release the switch");
        park = 1'b0;
        pd = 1'b0;
        close_case();
    endtask

    task automatic stop_case();
        real ghz;
        open_case("model_stopped_ring");
        fit = TT; temp = 25.0; inj_en = 1'b0; div_m = 4'd12;
        tune(2, 5, 111, 6.0, 1.0);
        dead = 1'b1;
        cycles(2);
        edges    = 0;
        counting = 1'b1;
        cycles(50);
        counting = 1'b0;
        check(edges == 0, $sformatf("a dead ring gave %0d div_i edges", edges));
        dead = 1'b0;
        pd   = 1'b1;
        cycles(2);
        measure_ghz(10, ghz);
        check(ghz == 0.0, $sformatf("a powered-down ring runs at %0.3f GHz", ghz));
        pd = 1'b0;

        // band shift scales every frequency
        scale = 0.5;
        bias = 2'd0; set_codes(0, 0);
        measure_ghz(10, ghz);
        check(ghz > 0.5 * free_ghz(TT, 0, 0.0, 25.0) * 0.99
              && ghz < 0.5 * free_ghz(TT, 0, 0.0, 25.0) * 1.01,
              $sformatf("band shift 0.5 gave %0.3f GHz at the fastest code", ghz));
        close_case();
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    task automatic run();
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0; pd = 1'b0;
        inj_en = 1'b0; sel_ring = 1'b0; out_en = 1'b1; park = 1'b0;
        bias = 2'd2; div_m = 4'd12; set_codes(23, 95);
        clock_on = 1'b1;
        cycles(4);
        frequency_case();
        lag_case();
        detector_case();
        divider_case();
        sampler_case();
        rotation_case();
        pull_case();
        switch_case();
        stop_case();
        clock_on = 1'b0;
    endtask

endmodule

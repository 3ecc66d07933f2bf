// ------------------------------------------------------------------------------
// tb_logic_top.sv    registers, counting and failure paths of the logic top
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_logic_top;

    localparam int PERIOD = 4000;

    int passed = 0;
    int failed = 0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [2:0]  pm_ratio = 3'd0;
    logic        pm_req = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic        fd_up = 1'b0, fd_beat = 1'b0, bb_early = 1'b0, bb_pol = 1'b0;
    logic        div_i = 1'b0;
    logic        ref_selected;

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        locked, cal_done, cal_fail, req_refused;
    logic [3:0]  coarse0, coarse1, coarse2, div_m;
    logic [5:0]  fine0, fine1, fine2;
    logic [1:0]  bias;
    logic        inj_en, pd, sel_ring, out_en, park;
    logic [6:0]  trim;

    tileclock_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // the switch follows sel_ring two cycles late
    logic [1:0] switch_delay = 2'b00;
    always @(posedge clk) switch_delay <= {switch_delay[0], sel_ring === 1'b1};
    assign ref_selected = !switch_delay[1];

    // ==========================================================================
    // Divided clock
    // ==========================================================================
    // div_half_ps = 0 stops it. Otherwise it runs at that half period from
    // the moment it is set, with div_jitter_ps of uniform jitter on each
    // edge.

    int div_half_ps   = 0;
    int div_jitter_ps = 0;
    int div_offset_ps = 0;

    initial begin
        forever begin
            if (div_half_ps == 0) begin
                @(div_half_ps);
            end else begin
                #(div_half_ps + ((div_jitter_ps > 0) ? ($urandom % (2 * div_jitter_ps + 1)) - div_jitter_ps : 0));
                div_i = ~div_i;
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

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic apb(input logic write, input logic [5:0] address, input logic [15:0] data,
                       output logic [15:0] read_data, output logic error);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        cycles(1);
        penable = 1'b1;
        @(posedge clk);
        #1;
        read_data = prdata;
        error     = pslverr;
        cycles(0);
        @(negedge clk);
        #(PERIOD / 4);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    function automatic int mode_of(input logic [15:0] status);
        return status[2:0];
    endfunction

    logic [15:0] value;
    logic        error;

    // ==========================================================================
    // Run
    // ==========================================================================

    // reset is asserted from unknown, as at power-up
    initial begin
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(4);

        // reset values and access rules
        apb(1'b0, 6'h00, 16'h0, value, error);
        check(value == 16'h0005 && !error, $sformatf("CTRL resets to 0x%04h", value));
        apb(1'b0, 6'h01, 16'h0, value, error);
        check(value == 16'h0000 && !error, "CMD reads 0");
        apb(1'b0, 6'h02, 16'h0, value, error);
        check(mode_of(value) == 1 && value[4:3] == 2'b00 && !error, $sformatf("STATUS 0x%04h after reset", value));
        apb(1'b0, 6'h05, 16'h0, value, error);
        check(value == 16'h0000 && !error, "TABLE_INDEX resets to 0");
        apb(1'b0, 6'h07, 16'h0, value, error);
        check(value == 16'd1792 && !error, "COARSE_EQUIV resets to 112.0");
        apb(1'b0, 6'h0c, 16'h0, value, error);
        check(value == 16'h4040 && !error, $sformatf("TABLE_TRIM resets to 0x%04h", value));
        apb(1'b0, 6'h0d, 16'h0, value, error);
        check(value == 16'h0040 && !error && trim == 7'd64, $sformatf("TRIM resets to 0x%04h", value));
        apb(1'b1, 6'h0c, 16'h0000, value, error);
        check(error, "write to TABLE_TRIM gives pslverr");
        apb(1'b0, 6'h0e, 16'h0, value, error);
        check(error, "unmapped address gives pslverr");
        apb(1'b0, 6'h3f, 16'h0, value, error);
        check(error, "top address gives pslverr");
        apb(1'b1, 6'h02, 16'hffff, value, error);
        check(error, "write to STATUS gives pslverr");
        apb(1'b1, 6'h07, 16'h0000, value, error);
        check(error, "write to COARSE_EQUIV gives pslverr");
        apb(1'b1, 6'h05, 16'h0003, value, error);
        check(!error, "TABLE_INDEX is writable");
        apb(1'b0, 6'h05, 16'h0, value, error);
        check(value == 16'h0003, "TABLE_INDEX reads back");
        apb(1'b0, 6'h07, 16'h0, value, error);
        check(value == 16'd1792, "COARSE_EQUIV unchanged by the refused write");

        // requests during calibration are refused and change nothing
        apb(1'b1, 6'h03, 16'h0004, value, error);
        cycles(2);
        check(req_refused === 1'b1 && !error, "RATIO write during calibration refused");
        apb(1'b0, 6'h03, 16'h0, value, error);
        check(value == 16'h0000, "RATIO unchanged by the refused write");
        apb(1'b1, 6'h01, 16'h0002, value, error);
        cycles(2);
        check(req_refused === 1'b0, "clear_refused clears req_refused");
        pm_ratio = 3'd7;
        pm_req   = 1'b1;
        cycles(1);
        pm_req = 1'b0;
        cycles(2);
        check(req_refused === 1'b1 && div_m == 4'd12, "index 7 refused");

        // a dead ring ends calibration in cal_fail with the tile on the reference
        div_half_ps = 0;
        repeat (2000) begin
            cycles(10);
            if (cal_done === 1'b1) break;
        end
        check(cal_done === 1'b1 && cal_fail === 1'b1 && locked === 1'b0 && sel_ring === 1'b0,
              "dead ring: cal_fail with the tile on the reference");
        apb(1'b0, 6'h02, 16'h0, value, error);
        check(mode_of(value) == 5 && value[5] && value[4], $sformatf("dead ring: STATUS 0x%04h", value));
        apb(1'b0, 6'h09, 16'h0, value, error);
        check(value == 16'd0, "dead ring: band top counts 0");
        pm_ratio = 3'd2;
        pm_req   = 1'b1;
        cycles(1);
        pm_req = 1'b0;
        cycles(2);
        check(req_refused === 1'b1 && locked === 1'b0, "request after cal_fail refused");

        // counted window: a steady divided clock at 260 MHz reads 798.72 counts
        // at every band end, so no band serves and calibration fails again
        div_half_ps = 1923;
        apb(1'b1, 6'h01, 16'h0001, value, error);
        cycles(5);
        apb(1'b0, 6'h02, 16'h0, value, error);
        check(mode_of(value) == 1 && !value[5], $sformatf("recalibrate restarts calibration: 0x%04h", value));
        repeat (2000) begin
            cycles(10);
            if (cal_done === 1'b1) break;
        end
        check(cal_done === 1'b1 && cal_fail === 1'b1, "equal band ends fail calibration");
        for (int band = 0; band < 4; band++) begin
            logic [15:0] top, bottom;
            apb(1'b1, 6'h05, 16'(band), value, error);
            apb(1'b0, 6'h09, 16'h0, top, error);
            apb(1'b0, 6'h0a, 16'h0, bottom, error);
            check(top >= 16'd798 && top <= 16'd799 && bottom >= 16'd798 && bottom <= 16'd799,
                  $sformatf("band %0d ends count %0d and %0d, 798.72 expected", band, top, bottom));
        end

        // div_i at the reference with its edge on the rising capture, jittered:
        // the falling capture stays exact on every cycle, and the reverse
        for (int side = 0; side < 2; side++) begin
            int misses, near_misses;
            div_half_ps   = 0;
            cycles(2);
            @(posedge clk);
            #(side ? PERIOD / 2 : 0);
            div_i         = 1'b1;
            div_half_ps   = PERIOD / 2;
            div_jitter_ps = 3;
            cycles(8);
            misses      = 0;
            near_misses = 0;
            repeat (400) begin
                @(posedge clk);
                #1;
                if (side == 0 && dut.exact_fall !== 1'b1) misses++;
                if (side == 1 && dut.exact_rise !== 1'b1) misses++;
                if (side == 0 && dut.exact_rise !== 1'b1) near_misses++;
                if (side == 1 && dut.exact_fall !== 1'b1) near_misses++;
            end
            check(misses == 0, $sformatf("div_i on the %s edge: %0d misses on the far capture",
                                         side ? "falling" : "rising", misses));
            check(near_misses > 0, $sformatf("div_i on the %s edge: the near capture never missed",
                                             side ? "falling" : "rising"));
        end
        div_jitter_ps = 0;

        // power-down parks, enable recalibrates
        apb(1'b1, 6'h00, 16'h0004, value, error);
        cycles(20);
        check(pd === 1'b1 && park === 1'b1 && inj_en === 1'b0 && sel_ring === 1'b0 && locked === 1'b0,
              "power-down: pd and park set, injection off");
        apb(1'b0, 6'h02, 16'h0, value, error);
        check(mode_of(value) == 0, $sformatf("power-down: mode %0d", mode_of(value)));
        apb(1'b1, 6'h00, 16'h0005, value, error);
        cycles(40);
        apb(1'b0, 6'h02, 16'h0, value, error);
        check(mode_of(value) == 1 && pd === 1'b0 && park === 1'b0, "enable recalibrates");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

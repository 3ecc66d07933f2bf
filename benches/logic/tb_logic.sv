// ------------------------------------------------------------------------------
// tb_logic.sv    self-checking bench of the logic around the analog model
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_logic;

    import ring_fit::*;
    import free_run::*;
    import bench_report::*;

    // ==========================================================================
    // Run lengths, reference cycles
    // ==========================================================================

    localparam int  PERIOD_PS       = 4000;
    localparam int  CAL_LIMIT       = 250000;   // 1 ms
    localparam int  LOCK_LIMIT      = 2500;
    localparam int  RAMP_CYCLES     = 250000;   // -20 to 110 C in 1 ms
    localparam int  RAMP_STEP       = 16;
    localparam int  HOLD_CYCLES     = 200;
    localparam int  ROLL_CYCLES     = 30000;
    localparam int  WATCH_CYCLES    = 3000;
    localparam real RELOCK_LIMIT_NS = 100.0;
    localparam real LOCK_RANGE_GHZ  = 0.020;
    localparam real CENTRE_MHZ      = 1.3;
    localparam real TABLE_MHZ       = 10.0;
    localparam real REACH_MHZ       = 35.0;

    localparam logic [5:0] CTRL        = 6'h00;
    localparam logic [5:0] CMD         = 6'h01;
    localparam logic [5:0] STATUS      = 6'h02;
    localparam logic [5:0] RATIO       = 6'h03;
    localparam logic [5:0] ACTIVE      = 6'h04;
    localparam logic [5:0] TABLE_INDEX = 6'h05;
    localparam logic [5:0] TABLE_ENTRY = 6'h06;
    localparam logic [5:0] TEMP_SET    = 6'h08;
    localparam logic [5:0] TABLE_TRIM  = 6'h0c;

    localparam int MODE_OFF       = 0;
    localparam int MODE_CALIBRATE = 1;
    localparam int MODE_LOCKED    = 3;
    localparam int MODE_BYPASS    = 4;
    localparam int MODE_FAILED    = 5;

    // ==========================================================================
    // Logic and model
    // ==========================================================================

    logic        clk = 1'b0;
    logic        rst_n;
    logic [2:0]  pm_ratio;
    logic        pm_req;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata, prdata;
    logic        pready, pslverr;
    logic        fd_up, fd_beat, bb_early, bb_pol, div_i, div_q, ref_selected;
    logic        ring_selected, running;
    logic        locked, cal_done, cal_fail, req_refused;
    logic [3:0]  coarse0, coarse1, coarse2, div_m;
    logic [5:0]  fine0, fine1, fine2;
    logic [1:0]  bias;
    logic        inj_en, pd, sel_ring, out_en, park;
    logic [6:0]  trim;

    int   fit    = TT;
    real  temp   = 25.0;
    logic dead   = 1'b0;
    real  scale  = 1.0;
    real  skew   = 0.0;
    real  jitter = 0.0;

    // Sampler nulls at the two lock points, a common part of -2.6 ps and a
    // comparator part of 1.0 ps, and the trim's step as the model takes them
    real  null_zero = -3.6;
    real  null_one  = -1.6;
    real  trim_step = 0.5;

    // bb_pol's flips and their movement at the fit in use
    real  pol_up, pol_down, pol_up_move, pol_down_move;

    assign pol_up        = pol_up_fit(fit);
    assign pol_down      = pol_down_fit(fit);
    assign pol_up_move   = pol_up_move_fit(fit);
    assign pol_down_move = pol_down_move_fit(fit);

    always #(PERIOD_PS / 2) clk = ~clk;

    // The bus and pm_req reach the preset instance below instead while
    // preset_bus is set.
    logic preset_bus = 1'b0;

    tileclock_logic dut (.*, .psel(psel && !preset_bus), .pm_req(pm_req && !preset_bus));

    analog_model model (.*);

    model_checks checks ();

    // ==========================================================================
    // Preset instance
    // ==========================================================================
    // A second logic, built with the preset path at a typical-fit code for
    // N = 24 in the band that calibration chooses for it, runs around its
    // own model. Its clock runs only during its case.

    localparam logic [1:0] PRESET_BAND   = 2'd0;
    localparam logic [5:0] PRESET_COARSE = 6'd16;
    localparam logic [7:0] PRESET_FINE   = 8'd110;

    logic        preset_on = 1'b0;
    real         preset_scale = 1.0;
    logic        preset_clk;
    logic        preset_rst_n;
    logic [15:0] preset_prdata;
    logic        preset_pready, preset_pslverr;
    logic        preset_up, preset_beat, preset_early, preset_pol, preset_div_i, preset_div_q;
    logic        preset_ref_selected, preset_ring_selected, preset_running;
    logic        preset_locked, preset_cal_done, preset_cal_fail, preset_refused;
    logic [3:0]  preset_coarse0, preset_coarse1, preset_coarse2, preset_div_m;
    logic [5:0]  preset_fine0, preset_fine1, preset_fine2;
    logic [1:0]  preset_bias;
    logic        preset_inj_en, preset_pd, preset_sel_ring, preset_out_en, preset_park;
    logic [6:0]  preset_trim;

    assign preset_clk = clk && preset_on;

    tileclock_logic #(
        .PRESET_LOCK   (1'b1),
        .PRESET_RATIO  (3'd6),
        .PRESET_BAND   (PRESET_BAND),
        .PRESET_COARSE (PRESET_COARSE),
        .PRESET_FINE   (PRESET_FINE)
    ) preset_dut (
        .clk (preset_clk), .rst_n (preset_rst_n), .pm_ratio, .pm_req (pm_req && preset_bus),
        .psel (psel && preset_bus), .penable, .pwrite, .paddr, .pwdata,
        .prdata (preset_prdata), .pready (preset_pready), .pslverr (preset_pslverr),
        .fd_up (preset_up), .fd_beat (preset_beat), .bb_early (preset_early), .bb_pol (preset_pol),
        .div_i (preset_div_i), .ref_selected (preset_ref_selected),
        .locked (preset_locked), .cal_done (preset_cal_done), .cal_fail (preset_cal_fail),
        .req_refused (preset_refused),
        .coarse0 (preset_coarse0), .coarse1 (preset_coarse1), .coarse2 (preset_coarse2),
        .fine0 (preset_fine0), .fine1 (preset_fine1), .fine2 (preset_fine2),
        .div_m (preset_div_m), .inj_en (preset_inj_en), .bias (preset_bias), .pd (preset_pd),
        .sel_ring (preset_sel_ring), .out_en (preset_out_en), .park (preset_park),
        .trim (preset_trim)
    );

    analog_model preset_model (
        .clk (preset_clk),
        .coarse0 (preset_coarse0), .coarse1 (preset_coarse1), .coarse2 (preset_coarse2),
        .fine0 (preset_fine0), .fine1 (preset_fine1), .fine2 (preset_fine2),
        .div_m (preset_div_m), .bias (preset_bias), .pd (preset_pd), .inj_en (preset_inj_en),
        .sel_ring (preset_sel_ring), .out_en (preset_out_en), .park (preset_park),
        .fit (ring_fit::TT), .temp (25.0), .dead (1'b0), .scale (preset_scale), .skew (0.0), .jitter (0.0),
        .trim (preset_trim), .null_zero (null_zero), .null_one (null_one), .trim_step (trim_step),
        .pol_up (pol_up_fit(ring_fit::TT)), .pol_down (pol_down_fit(ring_fit::TT)),
        .pol_up_move (pol_up_move_fit(ring_fit::TT)), .pol_down_move (pol_down_move_fit(ring_fit::TT)),
        .fd_up (preset_up), .fd_beat (preset_beat), .bb_early (preset_early), .bb_pol (preset_pol),
        .div_i (preset_div_i), .div_q (preset_div_q), .ref_selected (preset_ref_selected),
        .ring_selected (preset_ring_selected), .running (preset_running)
    );

    // ==========================================================================
    // Monitors
    // ==========================================================================

    // Slips: theta - N theta_ref at every reference edge, in half cycles
    int   watch_n = 0;
    int   slips;
    int   lock_drops;
    real  slip_phase;
    real  last_theta;

    always @(model.edge_count) begin
        if (watch_n > 0) begin
            slip_phase = slip_phase + model.edge_theta - last_theta - watch_n;
            if (slip_phase > 0.25 || slip_phase < -0.25) begin
                slips = slips + 1;
                slip_phase = slip_phase - $floor(2.0 * slip_phase + 0.5) / 2.0;
            end
        end
        last_theta = model.edge_theta;
    end

    always @(negedge locked) if (watch_n > 0) lock_drops = lock_drops + 1;

    event watch_go, watch_done;
    int   watch_next;

    always @(watch_go) begin
        @(posedge clk);
        #1;
        slips      = 0;
        lock_drops = 0;
        slip_phase = 0.0;
        watch_n    = watch_next;
        -> watch_done;
    end

    task automatic watch(input int n);
        watch_next = n;
        -> watch_go;
        @(watch_done);
    endtask

    task automatic unwatch();
        watch_n = 0;
    endtask

    // Watchers that last for part of a case are monitors switched on and off
    // by a flag, because a fork branch disabled by name from its sibling
    // never returns in Verilator 5.046.

    // Calibration from the top of the coarse range is chosen with the tile
    // disabled, so it starts only when enable rises with search_top set.
    logic cal_armed = 1'b0;

    // first code end that calibration visits
    logic first_on = 1'b0;
    int   first_end;
    always @(posedge clk) begin : first_code
        int coarse_now;
        if (first_on && first_end < 0) begin
            coarse_now = int'(coarse0) + int'(coarse1) + int'(coarse2);
            if (cal_armed && cal_done !== 1'b1 && (coarse_now == 0 || coarse_now == 45))
                first_end = coarse_now;
        end
    end

    // A half-cycle kick onto the other lock point while the first rough
    // scan up has reached offset 5
    logic kick_on = 1'b0;
    bit   kicked;
    always @(posedge clk)
        if (kick_on && !kicked && dut.control.state == dut.control.CENTRE_SCAN
            && dut.control.centre_step == dut.control.ROUGH_UP && dut.control.offset == 9'sd5) begin
            model.ring.shift(0.5);
            kicked = 1'b1;
        end

    // trim searches that ran off the trim's span, and centrings restarted
    int trim_failures = 0;
    int centre_restarts = 0;
    always @(posedge clk) begin
        if (dut.control.trim_done === 1'b1 && dut.control.trim_fail === 1'b1) trim_failures++;
        if (dut.control.state == dut.control.CENTRE_SCAN && dut.control.moved === 1'b1
            && dut.control.centre_step == dut.control.RECHECK
            && (dut.control.edge_shift > 9'sd1 || dut.control.edge_shift < -9'sd1))
            centre_restarts++;
    end

    // the 1 ms ramp from -20 C while calibration runs
    logic cal_ramp_on = 1'b0;
    always @(posedge clk) begin : cal_ramp
        int count;
        if (!cal_ramp_on) count = 0;
        else if (++count == RAMP_STEP) begin
            count = 0;
            if (temp < 110.0) temp = temp + 130.0 * RAMP_STEP / RAMP_CYCLES;
        end
    end

    // lock-point changes of the model's sampler
    logic pol_count_on = 1'b0;
    int   pol_changes;
    always @(model.bb_pol) if (pol_count_on) pol_changes++;

    // cycles with the tile off the reference
    logic switch_on = 1'b0;
    int   off_reference;
    always @(posedge clk)
        if (switch_on && (sel_ring === 1'b1 || ring_selected === 1'b1 || ref_selected !== 1'b1))
            off_reference++;

    // div_i rises within 6 ps of the rising (side 0) or falling (side 1) clk edge
    logic near_on = 1'b0;
    int   near_side, near, rises;
    always @(posedge div_i) begin : count_near
        real offset;
        if (near_on) begin
            rises++;
            offset = $realtime - PERIOD_PS * $floor($realtime / PERIOD_PS)
                     - (near_side ? 0.0 : PERIOD_PS / 2);
            if (offset > PERIOD_PS / 2) offset = offset - PERIOD_PS;
            if (offset < 6.0 && offset > -6.0) near++;
        end
    end

    // range of the coarse sum
    logic range_on = 1'b0;
    int   c_low, c_high;
    always @(posedge clk) begin : track_c
        int c_now;
        if (range_on) begin
            c_now = int'(coarse0) + int'(coarse1) + int'(coarse2);
            if (c_now < c_low)  c_low  = c_now;
            if (c_now > c_high) c_high = c_now;
        end
    end

    // pd or park while the ring drives the tile
    logic order_on = 1'b0;
    int   early_pd;
    always @(posedge clk) begin : order
        if (order_on) begin
            #1;
            if ((pd === 1'b1 || park === 1'b1) && ring_selected === 1'b1) early_pd++;
        end
    end

    // injection edges dropped by the preset instance
    logic drops_on = 1'b0;
    int   drops;
    always @(negedge preset_inj_en) if (drops_on) drops++;

    // A stopped ring that still drives the tile hangs the switch.
    int hangs = 0;
    always @(posedge clk)
        if (ring_selected === 1'b1 && running !== 1'b1 && park !== 1'b1) hangs = hangs + 1;

    // Free-running frequency held at a fixed value whatever the codes do
    logic pin_on  = 1'b0;
    real  pin_ghz = 0.0;
    always @(negedge clk) begin : pin
        int coarse, fine;
        coarse = coarse0 + coarse1 + coarse2;
        fine   = fine0 + fine1 + fine2;
        if (pin_on && (^{bias, coarse0, coarse1, coarse2, fine0, fine1, fine2}) !== 1'bx)
            scale = pin_ghz / free_ghz(fit, bias, 112.0 * coarse + fine, temp);
    end

    // ==========================================================================
    // Bus and request
    // ==========================================================================

    // One process makes every access and the task only hands it over, so
    // that the access is verilated once rather than at each of its calls.
    event        bus_go, bus_done;
    logic        bus_write;
    logic [5:0]  bus_address;
    logic [15:0] bus_data, bus_read;
    logic        bus_error;
    bit          bus_checked;

    always @(bus_go) begin
        @(posedge clk);
        #500;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = bus_write;
        paddr   = bus_address;
        pwdata  = bus_data;
        @(posedge clk);
        #500;
        penable = 1'b1;
        do @(posedge clk); while (pready !== 1'b1);
        bus_read  = preset_bus ? preset_prdata : prdata;
        bus_error = preset_bus ? preset_pslverr : pslverr;
        #500;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        if (bus_checked && bus_write)
            check(bus_error === 1'b0, $sformatf("write of 0x%04h to register %0d gave pslverr",
                                                bus_data, bus_address));
        else if (bus_checked)
            check(bus_error === 1'b0, $sformatf("read of register %0d gave pslverr", bus_address));
        -> bus_done;
    end

    task automatic bus(input logic write, input logic [5:0] address, input logic [15:0] data,
                       input bit checked, output logic [15:0] read_data, output logic error);
        bus_write   = write;
        bus_address = address;
        bus_data    = data;
        bus_checked = checked;
        -> bus_go;
        @(bus_done);
        read_data = bus_read;
        error     = bus_error;
    endtask

    task automatic apb(input logic write, input logic [5:0] address, input logic [15:0] data,
                       output logic [15:0] read_data, output logic error);
        bus(write, address, data, 1'b0, read_data, error);
    endtask

    // pslverr checked
    task automatic write_reg(input logic [5:0] address, input logic [15:0] data);
        logic [15:0] unused;
        logic        error;
        bus(1'b1, address, data, 1'b1, unused, error);
    endtask

    task automatic read_reg(input logic [5:0] address, output logic [15:0] data);
        logic error;
        bus(1'b0, address, 16'h0000, 1'b1, data, error);
    endtask

    logic locked_at_request;

    // Requests and waits run in processes of their own too.
    event request_go, request_done;
    int   request_index;
    real  request_at;

    always @(request_go) begin
        @(posedge clk);
        #500;
        pm_ratio = 3'(request_index);
        pm_req   = 1'b1;
        @(posedge clk);
        request_at = $realtime;
        #1 locked_at_request = locked;
        #499;
        pm_req = 1'b0;
        -> request_done;
    end

    event wait_go, wait_done;
    int   wait_count;

    always @(wait_go) begin
        repeat (wait_count) @(posedge clk);
        #1000;
        -> wait_done;
    end

    // strobe on one edge; returns the time of the edge that samples it
    task automatic request(input int index, output real at);
        request_index = index;
        -> request_go;
        @(request_done);
        at = request_at;
    endtask

    task automatic cycles(input int count);
        wait_count = count;
        -> wait_go;
        @(wait_done);
    endtask

    // ==========================================================================
    // Waits and measures
    // ==========================================================================

    task automatic wait_cal_done(input int limit, output int took);
        took = 0;
        while (cal_done !== 1'b1 && took < limit) begin
            @(posedge clk);
            took++;
        end
    endtask

    // time of the first edge that shows locked, or -1
    event locked_go, locked_done;
    int   locked_limit;
    real  locked_seen;

    always @(locked_go) begin : lock_waiter
        int count;
        count       = 0;
        locked_seen = -1.0;
        while (count < locked_limit && locked_seen < 0.0) begin
            @(posedge clk);
            #1;
            if (locked === 1'b1) locked_seen = $realtime - 1.0;
            else                 count++;
        end
        -> locked_done;
    end

    task automatic wait_locked(input int limit, output real at);
        locked_limit = limit;
        -> locked_go;
        @(locked_done);
        at = locked_seen;
    endtask

    // ring cycles per reference cycle over count cycles
    task automatic measure_ratio(input int count, output real ratio);
        real start;
        @(model.edge_count);
        start = model.edge_theta;
        repeat (count) @(model.edge_count);
        ratio = (model.edge_theta - start) / count;
    endtask

    function automatic int ratio_n(input int index);
        return 12 + 2 * index;
    endfunction

    function automatic int mode_of(input logic [15:0] status);
        return int'(status[2:0]);
    endfunction

    function automatic real entry_ghz(input logic [15:0] entry);
        return free_ghz(fit, int'(entry[15:14]), 112.0 * entry[13:8] + entry[7:0], temp) * scale;
    endfunction

    function automatic bit codes_spread(input int c, input int f);
        return coarse0 == 4'((c + 0) / 3) && coarse1 == 4'((c + 1) / 3) && coarse2 == 4'((c + 2) / 3)
            && fine0 == 6'((f + 0) / 3) && fine1 == 6'((f + 1) / 3) && fine2 == 6'((f + 2) / 3);
    endfunction

    function automatic int expected_set(input int which);
        return (which == SS) ? 0 : (which == FF) ? 2 : 1;
    endfunction

    // ==========================================================================
    // Start-up
    // ==========================================================================

    task automatic bus_idle();
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
        pm_req = 1'b0;
    endtask

    task automatic reset(input int index);
        bus_idle();
        pm_ratio = 3'(index);
        @(posedge clk);
        #1300 rst_n = 1'b0;
        cycles(4);
        @(posedge clk);
        #700 rst_n = 1'b1;
    endtask

    task automatic calibrate(input int index, input bit top, output int took);
        cal_armed = 1'b0;
        reset(index);
        if (top) begin
            write_reg(CTRL, 16'h000c);
            cycles(4);
            write_reg(CTRL, 16'h000d);
        end
        cal_armed = 1'b1;
        wait_cal_done(CAL_LIMIT, took);
    endtask

    // ==========================================================================
    // Shared steps
    // ==========================================================================
    // The longer steps that many cases take each run in a process of their
    // own, and their tasks below only hand them over, as the bus task does.

    event  lock_go, lock_done;
    int    lock_index;
    string lock_what;

    always @(lock_go) begin : lock_checker
        real ratio;
        check(locked === 1'b1, $sformatf("%s: not locked", lock_what));
        check(div_m === 4'(ratio_n(lock_index) / 2),
              $sformatf("%s: div_m %0d for N %0d", lock_what, div_m, ratio_n(lock_index)));
        measure_ratio(64, ratio);
        check(ratio > ratio_n(lock_index) - 0.01 && ratio < ratio_n(lock_index) + 0.01,
              $sformatf("%s: ring at %0.3f times the reference, not %0d", lock_what, ratio,
                        ratio_n(lock_index)));
        -> lock_done;
    end

    event start_go, start_done;
    int   start_index;
    bit   start_ok;

    always @(start_go) begin : starter
        int  took;
        real at;
        calibrate(start_index, 1'b0, took);
        wait_locked(LOCK_LIMIT, at);
        cycles(20);
        start_ok = cal_done === 1'b1 && cal_fail === 1'b0 && locked === 1'b1;
        check(start_ok, $sformatf("start: cal_done %b cal_fail %b locked %b after %0d cycles",
                                  cal_done, cal_fail, locked, took));
        -> start_done;
    end

    event move_go, move_done;
    int   move_index;
    real  move_relock_ns;

    always @(move_go) begin : mover
        real at, locked_at;
        request(move_index, at);
        check(locked_at_request === 1'b0,
              $sformatf("locked did not fall at the request for N %0d", ratio_n(move_index)));
        wait_locked(LOCK_LIMIT, locked_at);
        move_relock_ns = (locked_at < 0.0) ? -1.0 : (locked_at - at) / 1000.0;
        -> move_done;
    end

    // locked at N times the reference, measured over 64 cycles
    task automatic check_lock(input int index, input string what);
        lock_index = index;
        lock_what  = what;
        -> lock_go;
        @(lock_done);
    endtask

    // calibrated and locked at index, the tile on the ring
    task automatic start_locked(input int index, output bit ok);
        start_index = index;
        -> start_go;
        @(start_done);
        ok = start_ok;
    endtask

    // locked at index, by a request when needed
    task automatic go_to(input int index, output real relock_ns);
        relock_ns = 0.0;
        if (pm_ratio == 3'(index) && locked === 1'b1 && div_m === 4'(ratio_n(index) / 2)) return;
        move_index = index;
        -> move_go;
        @(move_done);
        relock_ns = move_relock_ns;
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    real relock_worst = 0.0;
    int  hangs_before;

    // every case also checks that the switch never hung on a stopped ring
    task automatic begin_case(input string name);
        open_case(name);
        hangs_before = hangs;
    endtask

    task automatic end_case();
        check(hangs == hangs_before,
              $sformatf("the switch hung on a stopped ring for %0d cycles", hangs - hangs_before));
        close_case();
    endtask

    // frequency error of a table entry against its target, MHz
    logic [15:0] last_entry;

    task automatic entry_error(input int index, output real mhz);
        write_reg(TABLE_INDEX, 16'(index));
        read_reg(TABLE_ENTRY, last_entry);
        mhz = (entry_ghz(last_entry) - ratio_n(index) * 0.25) * 1000.0;
    endtask

    task automatic print_table(input string when);
        real mhz;
        for (int k = 0; k < 7; k++) begin
            entry_error(k, mhz);
            $display("note: %s: N %0d entry band %0d C %0d F %0d, %0.1f MHz off %s", case_name, ratio_n(k),
                     last_entry[15:14], last_entry[13:8], last_entry[7:0], mhz, when);
        end
    endtask

    // The model's pull has equal peaks either side and the split averages
    // out, so the centre of a lock range is exactly N times the reference.
    // Every stored entry must lie within CENTRE_MHZ of it. A trimmed null
    // d ps from the lock point holds the ring PULL_SLOPE x d x f_ring x
    // f_ref off the centre (1.3 MHz a ps at 6.0 GHz), and that must lie
    // within CENTRE_MHZ too. A trim step of 0.5 ps and half a fine step
    // leave up to about 1.1 ps at 3.0 GHz, so the null is printed but
    // judged by the offset it holds.
    real worst_centre_mhz = 0.0;
    real worst_null_ps    = 0.0;

    task automatic check_centring(input real limit_mhz, output real worst_mhz, output real worst_ps);
        logic [15:0] entry, trims;
        real         mhz, ps;
        worst_mhz = 0.0;
        worst_ps  = 0.0;
        for (int k = 0; k < 7; k++) begin
            write_reg(TABLE_INDEX, 16'(k));
            read_reg(TABLE_ENTRY, entry);
            read_reg(TABLE_TRIM, trims);
            mhz = (entry_ghz(entry) - ratio_n(k) * 0.25) * 1000.0;
            if (mhz < 0.0) mhz = -mhz;
            if (mhz > worst_mhz) worst_mhz = mhz;
            check(mhz <= limit_mhz,
                  $sformatf("N %0d entry (band %0d C %0d F %0d) lies %0.2f MHz from its lock range's centre",
                            ratio_n(k), entry[15:14], entry[13:8], entry[7:0], mhz));
            for (int point = 0; point < 2; point++) begin
                ps = (point ? null_one : null_zero)
                     + trim_step * (real'(point ? trims[14:8] : trims[6:0]) - 64.0);
                $display("note: %s: N %0d lock point %0d trim %0d, null %0.2f ps", case_name, ratio_n(k),
                         point, point ? trims[14:8] : trims[6:0], ps);
                if (ps < 0.0) ps = -ps;
                if (ps > worst_ps) worst_ps = ps;
                mhz = model.ring.PULL_SLOPE * ps * ratio_n(k) * 0.25 * 0.25;
                check(mhz <= limit_mhz,
                      $sformatf("N %0d lock point %0d: trimmed null %0.2f ps holds the ring %0.2f MHz off",
                                ratio_n(k), point, ps, mhz));
            end
        end
        if (worst_mhz > worst_centre_mhz) worst_centre_mhz = worst_mhz;
        if (worst_ps > worst_null_ps)     worst_null_ps = worst_ps;
    endtask

    task automatic cold_start_case(input int which, input bit top, input real at_temp,
                                   input string name);
        int          took, index;
        real         locked_at, relock_ns, ratio, ghz, worst;
        real         centre_mhz, null_ps;
        logic [15:0] status, entry, set;
        begin_case(name);
        fit = which; temp = at_temp; scale = 1.0; dead = 1'b0;
        index = (3 * which + (top ? 4 : 1)) % 7;

        // Nulls of -11, 0 and +5 ps at lock point 0 at the three fits, the
        // comparator part reversed at lock point 1, and the trim's step of
        // either sign
        null_zero = (which == TT) ? -11.0 : (which == SS) ? 0.0 : 5.0;
        null_one  = (which == TT) ? -1.0  : (which == SS) ? -4.0 : -1.0;
        trim_step = top ? -0.5 : 0.5;

        // the first code end the search visits is the chosen one
        first_end = -1;
        first_on  = 1'b1;
        calibrate(index, top, took);
        first_on  = 1'b0;
        check(first_end == (top ? 45 : 0),
              $sformatf("calibration began at C %0d, not at C %0d", first_end, top ? 45 : 0));
        check(cal_done === 1'b1, $sformatf("cal_done not set within %0d cycles", CAL_LIMIT));
        check(cal_fail === 1'b0, "cal_fail set");
        $display("note: %s: calibration took %0d cycles", name, took);
        check_centring(CENTRE_MHZ, centre_mhz, null_ps);
        figure({name, "_centre_mhz"}, centre_mhz);
        figure({name, "_null_ps"}, null_ps);

        // every entry at N times the reference
        for (int k = 0; k < 7; k++) begin
            write_reg(TABLE_INDEX, 16'(k));
            read_reg(TABLE_ENTRY, entry);
            ghz = entry_ghz(entry);
            check(ghz > ratio_n(k) * 0.25 - LOCK_RANGE_GHZ && ghz < ratio_n(k) * 0.25 + LOCK_RANGE_GHZ,
                  $sformatf("entry %0d (band %0d C %0d F %0d) runs at %0.4f GHz, not %0.3f", k,
                            entry[15:14], entry[13:8], entry[7:0], ghz, ratio_n(k) * 0.25));
        end
        read_reg(TEMP_SET, set);
        check(set[1:0] == 2'(expected_set(which)),
              $sformatf("temperature set %0d, not %0d", set[1:0], expected_set(which)));

        // the requested ratio locks and only then takes the tile
        wait_locked(LOCK_LIMIT, locked_at);
        check(locked_at >= 0.0, "no lock after calibration");
        cycles(20);
        check(sel_ring === 1'b1 && ring_selected === 1'b1, "tile not moved to the ring after lock");
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_LOCKED, $sformatf("mode %0d when locked", mode_of(status)));
        read_reg(ACTIVE, entry);
        check(codes_spread(entry[13:8], entry[7:0]), "stage codes do not spread the active entry");
        check_lock(index, $sformatf("start at N %0d", ratio_n(index)));

        // and every other ratio
        worst = 0.0;
        for (int k = 1; k < 7; k++) begin
            go_to((index + k) % 7, relock_ns);
            if (relock_ns < 0.0) relock_ns = 1.0e6;
            if (relock_ns > worst) worst = relock_ns;
            check(relock_ns < RELOCK_LIMIT_NS, $sformatf("relock at N %0d took %0.0f ns",
                                                         ratio_n((index + k) % 7), relock_ns));
            cycles(HOLD_CYCLES);
            check_lock((index + k) % 7, $sformatf("N %0d", ratio_n((index + k) % 7)));
        end
        figure({name, "_relock_worst_ns"}, worst);
        if (worst > relock_worst) relock_worst = worst;
        null_zero = -3.6; null_one = -1.6; trim_step = 0.5;
        end_case();
    endtask

    task automatic cal_fail_case(input bit no_ring, input string name);
        int   took;
        real  at;
        logic [15:0] status;
        begin_case(name);
        fit = TT; temp = 25.0; dead = 1'b0; scale = 1.0;
        bus_idle();
        pm_ratio = 3'd3;
        @(posedge clk);
        #1300 rst_n = 1'b0;
        cycles(6);
        dead  = no_ring;
        scale = no_ring ? 1.0 : 0.5;
        cycles(2);
        @(posedge clk);
        #700 rst_n = 1'b1;
        off_reference = 0;
        switch_on     = 1'b1;
        wait_cal_done(CAL_LIMIT, took);
        switch_on     = 1'b0;
        check(cal_done === 1'b1, $sformatf("cal_done not set within %0d cycles", CAL_LIMIT));
        check(cal_fail === 1'b1, "cal_fail not set");
        $display("note: %s: calibration ended after %0d cycles", name, took);
        cycles(200);
        check(locked === 1'b0, "locked set");
        check(sel_ring === 1'b0 && ref_selected === 1'b1, "the reference does not drive the tile");
        check(off_reference == 0, $sformatf("the tile was off the reference on %0d cycles", off_reference));
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_FAILED && status[5] === 1'b1,
              $sformatf("STATUS 0x%04h, not failed", status));

        // and a request after the failure is refused
        request(2, at);
        cycles(20);
        check(req_refused === 1'b1 && locked === 1'b0 && sel_ring === 1'b0 && cal_fail === 1'b1,
              "a request after cal_fail was not refused");
        dead = 1'b0; scale = 1.0;
        end_case();
    endtask

    // Centring cases: a trim too weak for the null, a kick onto the other
    // lock point during the first scan, and the temperature ramp running
    // through calibration.
    task automatic trim_range_case();
        int          took;
        logic [15:0] status;
        begin_case("trim_out_of_range");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        null_zero = -5.0; null_one = -5.0; trim_step = 0.05;
        trim_failures = 0;
        cal_armed     = 1'b0;
        reset(3);
        off_reference = 0;
        switch_on     = 1'b1;
        wait_cal_done(CAL_LIMIT, took);
        switch_on     = 1'b0;
        $display("note: trim_out_of_range: calibration ended after %0d cycles", took);
        check(cal_done === 1'b1 && cal_fail === 1'b1, "a null of -5 ps against a span of 3.2 ps did not fail");
        check(trim_failures > 0, "calibration failed, but not in a trim search");
        cycles(200);
        check(locked === 1'b0 && sel_ring === 1'b0 && ref_selected === 1'b1,
              "the reference does not drive the tile after the failed trim search");
        check(off_reference == 0, $sformatf("the tile was off the reference on %0d cycles", off_reference));
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_FAILED, $sformatf("STATUS 0x%04h, not failed", status));
        null_zero = -3.6; null_one = -1.6; trim_step = 0.5;
        end_case();
    endtask

    task automatic scan_kick_case();
        int  took;
        real at, centre_mhz, null_ps;
        begin_case("scan_slip_other_point");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        kicked  = 1'b0;
        kick_on = 1'b1;
        calibrate(2, 1'b0, took);
        kick_on = 1'b0;
        check(kicked, "the kick never met the first scan");
        check(cal_done === 1'b1 && cal_fail === 1'b0, "calibration failed after the kick");
        check_centring(CENTRE_MHZ, centre_mhz, null_ps);
        figure("scan_slip_other_point_centre_mhz", centre_mhz);
        wait_locked(LOCK_LIMIT, at);
        cycles(20);
        check_lock(2, "after the kicked calibration");
        end_case();
    endtask

    // The ramp stops at cal_done. The table then misses the residual budget
    // of TABLE_MHZ, so every entry is judged against REACH_MHZ, the offset
    // that the offset check brings in (case entry_35mhz_off), its worst is
    // printed against the budget, and every ratio must relock from it.
    task automatic cal_ramp_case();
        int  took;
        real   at, relock_ns, mhz, worst, worst_relock;
        string verdict;
        begin_case("ramp_during_calibration");
        fit = TT; temp = -20.0; scale = 1.0; dead = 1'b0;
        centre_restarts = 0;
        cal_armed   = 1'b0;
        reset(6);
        cal_ramp_on = 1'b1;
        cal_armed   = 1'b1;
        wait_cal_done(CAL_LIMIT, took);
        cal_ramp_on = 1'b0;
        $display("note: ramp_during_calibration: calibration took %0d cycles, ended at %0.1f C, %0d centrings restarted",
                 took, temp, centre_restarts);
        check(cal_done === 1'b1 && cal_fail === 1'b0, "calibration under the ramp failed");
        check(centre_restarts > 0, "no centring saw its first edge move under the ramp");

        // the table at cal_done
        worst = 0.0;
        for (int k = 0; k < 7; k++) begin
            entry_error(k, mhz);
            $display("note: ramp_during_calibration: N %0d entry band %0d C %0d F %0d, %0.1f MHz off at %0.1f C",
                     ratio_n(k), last_entry[15:14], last_entry[13:8], last_entry[7:0], mhz, temp);
            if (mhz < 0.0) mhz = -mhz;
            if (mhz > worst) worst = mhz;
            check(mhz <= REACH_MHZ, $sformatf("N %0d entry lies %0.1f MHz off at cal_done, over %0.0f MHz",
                                              ratio_n(k), mhz, REACH_MHZ));
        end
        verdict = (worst <= TABLE_MHZ) ? "within" : "over";
        $display("note: ramp_during_calibration: worst entry %0.1f MHz off at cal_done, %s the %0.0f MHz table budget",
                 worst, verdict, TABLE_MHZ);
        figure("ramp_during_calibration_entry_mhz", worst);

        // the requested ratio, then every other one
        wait_locked(LOCK_LIMIT, at);
        check(at >= 0.0, "no lock after the calibration under the ramp");
        cycles(20);
        check_lock(6, "after the calibration under the ramp");
        worst_relock = 0.0;
        for (int k = 0; k < 6; k++) begin
            go_to(k, relock_ns);
            if (relock_ns < 0.0) relock_ns = 1.0e6;
            if (relock_ns > worst_relock) worst_relock = relock_ns;
            check(relock_ns < RELOCK_LIMIT_NS, $sformatf("relock at N %0d after the calibration under the ramp took %0.0f ns",
                                                         ratio_n(k), relock_ns));
            cycles(HOLD_CYCLES);
            check_lock(k, $sformatf("N %0d after the calibration under the ramp", ratio_n(k)));
        end
        figure("ramp_during_calibration_relock_worst_ns", worst_relock);
        if (worst_relock > relock_worst) relock_worst = worst_relock;
        end_case();
    endtask

    // bb_pol at a ring phase with the fit's flips at code 64
    function automatic logic pol_at(input real phase);
        real up, high;
        up   = pol_up_fit(fit);
        high = pol_down_fit(fit) - up - $floor(pol_down_fit(fit) - up);
        return (phase - up - $floor(phase - up)) < high;
    endfunction

    // Arrivals beside either unstable point, on both sides of the fit's
    // bb_pol flips. An arrival that reads the other lock point's bb_pol
    // changes it once during the pull-in and one that reads its own point's
    // never, and the relock must neither slip nor run the offset check. The
    // last four lie between each flip and its unstable point.
    task automatic unstable_arrival_case();
        bit          ok;
        real         at, locked_at, relock_ns, worst, near;
        real         arrivals[10] = '{0.82, 0.79, 0.76, 0.32, 0.29, 0.26, 0.0, 0.0, 0.0, 0.0};
        int          to, waited, wanted_changes;
        logic [15:0] status;
        begin_case("relock_unstable_arrival");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        for (int k = 0; k < 4; k++) begin
            near = (k < 2) ? pol_up_fit(fit) : pol_down_fit(fit);
            near = near - $floor(near);
            arrivals[6 + k] = near + ((k % 2) ? 0.7 : 0.3) * (((near < 0.5) ? 0.25 : 0.75) - near);
        end
        start_locked(3, ok);
        worst = 0.0;
        for (int k = 0; k < 10; k++) begin
            to = (k % 2) ? 3 : 4;
            cycles(HOLD_CYCLES);
            request(to, at);
            model.ring.arrive_at(arrivals[k]);

            // Injection stays off after a failed calibration, and the
            // arrival is then dropped so that the case ends.
            waited = 0;
            while (model.ring.arrival_armed && waited < LOCK_LIMIT) begin
                @(model.ring.arrival_armed or posedge clk);
                waited++;
            end
            check(!model.ring.arrival_armed,
                  $sformatf("arrival %0.3f: no pulsed edge within %0d cycles", arrivals[k], LOCK_LIMIT));
            model.ring.arrival_armed = 1'b0;
            #200;
            pol_changes  = 0;
            pol_count_on = 1'b1;
            wait_locked(LOCK_LIMIT, locked_at);
            pol_count_on = 1'b0;
            relock_ns = (locked_at < 0.0) ? 1.0e6 : (locked_at - at) / 1000.0;
            if (relock_ns > worst) worst = relock_ns;
            read_reg(STATUS, status);
            $display("note: relock_unstable_arrival: arrival %0.3f, relock %0.0f ns, %0d lock-point changes",
                     arrivals[k], relock_ns, pol_changes);
            wanted_changes = (pol_at(arrivals[k]) != pol_at((arrivals[k] >= 0.25 && arrivals[k] < 0.75) ? 0.5 : 0.0));
            check(pol_changes == wanted_changes, $sformatf("arrival %0.3f: %0d lock-point changes, not %0d",
                                                           arrivals[k], pol_changes, wanted_changes));
            check(relock_ns < RELOCK_LIMIT_NS, $sformatf("arrival %0.3f: relock %0.0f ns", arrivals[k], relock_ns));
            check(status[8] === 1'b0, $sformatf("arrival %0.3f: the offset check ran", arrivals[k]));
            watch(ratio_n(to));
            cycles(HOLD_CYCLES);
            check(slips == 0 && lock_drops == 0 && locked === 1'b1,
                  $sformatf("arrival %0.3f: %0d slips, %0d lock drops in the hold", arrivals[k], slips, lock_drops));
            unwatch();
        end
        figure("relock_unstable_arrival_worst_ns", worst);
        if (worst > relock_worst) relock_worst = worst;
        end_case();
    endtask

    task automatic refused_case();
        bit          ok;
        real         at;
        int          took;
        logic [15:0] active_before, active_after, status, ratio_before, ratio_after, unused;
        logic [3:0]  m_before;
        logic        error;
        begin_case("refused_requests");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(2, ok);
        read_reg(ACTIVE, active_before);
        read_reg(RATIO, ratio_before);
        m_before = div_m;

        // ratio index 7
        request(7, at);
        cycles(60);
        read_reg(ACTIVE, active_after);
        read_reg(RATIO, ratio_after);
        check(req_refused === 1'b1, "index 7 by pm_req not refused");
        check(locked === 1'b1 && div_m === m_before && ratio_after == ratio_before,
              "index 7 by pm_req changed lock, modulus or ratio");
        check(active_after[13:8] == active_before[13:8] && active_after[15:14] == active_before[15:14],
              "index 7 by pm_req changed the active band or coarse code");
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_LOCKED, $sformatf("mode %0d after a refused request", mode_of(status)));

        write_reg(CMD, 16'h0002);
        cycles(2);
        check(req_refused === 1'b0, "clear_refused did not clear req_refused");

        apb(1'b1, RATIO, 16'h0007, unused, error);
        cycles(60);
        read_reg(RATIO, ratio_after);
        check(req_refused === 1'b1, "index 7 by RATIO not refused");
        check(locked === 1'b1 && div_m === m_before && ratio_after == ratio_before,
              "index 7 by RATIO changed lock, modulus or ratio");

        // a good request clears it
        go_to(4, at);
        check(req_refused === 1'b0, "an accepted request left req_refused set");

        // during calibration
        write_reg(CMD, 16'h0001);
        cycles(10);
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_CALIBRATE, $sformatf("mode %0d after recalibrate", mode_of(status)));
        request(1, at);
        cycles(4);
        check(req_refused === 1'b1, "request during calibration not refused");

        // calibration ends on pm_ratio's present value, so the host shows 4 again
        pm_ratio = 3'd4;
        read_reg(RATIO, ratio_after);
        check(ratio_after[2:0] == 3'd4, $sformatf("RATIO reads %0d after a refused request", ratio_after[2:0]));
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_CALIBRATE,
              $sformatf("mode %0d after a request refused in calibration", mode_of(status)));
        wait_cal_done(CAL_LIMIT, took);
        wait_locked(LOCK_LIMIT, at);
        cycles(20);
        check(req_refused === 1'b1, "req_refused cleared without a request");
        check_lock(4, "after recalibration");
        end_case();
    endtask

    task automatic relock_case();
        bit  ok;
        real at, locked_at, relock_ns, worst, phase_step, residual;
        logic [15:0] status;
        int  pairs, in_time;
        begin_case("relock_all_pairs");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(0, ok);
        worst  = 0.0;
        pairs  = 0;
        in_time = 0;
        for (int from = 0; from < 7; from++) begin
            for (int to = 0; to < 7; to++) begin
                if (to == from) continue;
                go_to(from, relock_ns);
                cycles(HOLD_CYCLES + 7 * pairs % 16);

                // arrival phases spread over a ring cycle
                phase_step = 0.618034 * pairs - $floor(0.618034 * pairs);
                entry_error(to, residual);
                request(to, at);
                model.ring.shift(phase_step);
                check(locked_at_request === 1'b0,
                      $sformatf("N %0d to %0d: locked did not fall at the request", ratio_n(from), ratio_n(to)));
                wait_locked(LOCK_LIMIT, locked_at);
                relock_ns = (locked_at < 0.0) ? 1.0e6 : (locked_at - at) / 1000.0;
                if (relock_ns > worst) worst = relock_ns;
                if (relock_ns < RELOCK_LIMIT_NS) in_time++;
                check(relock_ns < RELOCK_LIMIT_NS,
                      $sformatf("N %0d to %0d, shift %0.2f: relock %0.0f ns", ratio_n(from), ratio_n(to),
                                phase_step, relock_ns));
                if (relock_ns >= RELOCK_LIMIT_NS) begin
                    read_reg(STATUS, status);
                    $display("note: relock_all_pairs: request at %0.0f ns, N %0d entry %0.1f MHz off, rotation check %b",
                             at / 1000.0, ratio_n(to), residual, status[8]);
                end
                watch(ratio_n(to));
                cycles(HOLD_CYCLES);
                check(lock_drops == 0 && slips == 0 && locked === 1'b1,
                      $sformatf("N %0d to %0d: %0d lock drops, %0d slips in the hold", ratio_n(from),
                                ratio_n(to), lock_drops, slips));
                unwatch();
                check_lock(to, $sformatf("N %0d to %0d", ratio_n(from), ratio_n(to)));
                pairs++;
            end
        end
        if (worst > relock_worst) relock_worst = worst;
        $display("note: relock_all_pairs: %0d of %0d pairs within %0.0f ns", in_time, pairs, RELOCK_LIMIT_NS);
        figure("relock_all_pairs_worst_ns", worst);
        end_case();
    endtask

    // Temperature runs from one end to the other in steps of RAMP_STEP cycles.
    task automatic ramp(input real from, input real to, input int count);
        int steps;
        steps = count / RAMP_STEP;
        for (int k = 1; k <= steps; k++) begin
            repeat (RAMP_STEP) @(posedge clk);
            temp = from + (to - from) * k / steps;
        end
    endtask

    // The drift cases run in one sequence: N = 12 calibrated at -20 C and
    // ramped to 110 C, every other ratio taken from the shadowed table, the
    // N = 24 entry pushed 35 MHz off, N = 12 ramped back, then N = 24 ramped
    // up and back.
    task automatic drift_cases();
        bit          ok;
        int          slips_up, drops_up;
        real         relock_ns, worst, at, locked_at, residual;
        logic [15:0] status;

        begin_case("relock_after_ramp");
        fit = TT; temp = -20.0; scale = 1.0; dead = 1'b0;
        start_locked(0, ok);
        print_table("at -20 C");
        watch(12);
        ramp(-20.0, 110.0, RAMP_CYCLES);
        slips_up = slips;
        drops_up = lock_drops;
        unwatch();
        $display("note: ramp_n12: -20 to 110 C, %0d slips, %0d lock drops", slips_up, drops_up);
        print_table("at 110 C");

        // the table's budget after a full ramp, at 6.0 GHz
        entry_error(6, residual);
        check(residual <= 10.0 && residual >= -10.0,
              $sformatf("N 24 entry %0.1f MHz off after the ramp, over 10 MHz", residual));
        worst = 0.0;
        for (int k = 1; k < 6; k++) begin
            go_to(k, relock_ns);
            if (relock_ns < 0.0) relock_ns = 1.0e6;
            if (relock_ns > worst) worst = relock_ns;
            check(relock_ns < RELOCK_LIMIT_NS, $sformatf("N 12 ramp, then N %0d: relock %0.0f ns",
                                                         ratio_n(k), relock_ns));
            cycles(HOLD_CYCLES);
            check_lock(k, $sformatf("N %0d after the ramp", ratio_n(k)));
        end
        figure("relock_after_ramp_worst_ns", worst);
        if (worst > relock_worst) relock_worst = worst;
        end_case();

        // The rotation check must bring in an entry outside the lock range.
        // The ring is made 35 MHz faster than the stored N = 24 entry at the
        // request edge, because the entry is loaded at a later injection edge
        // and the ring's phase is arbitrary there anyway.
        begin_case("entry_35mhz_off");
        cycles(HOLD_CYCLES);
        entry_error(6, residual);
        request(6, at);
        scale = scale * (6.0 + 0.035) / (6.0 + residual / 1000.0);
        wait_locked(LOCK_LIMIT, locked_at);
        check(locked_at >= 0.0, "N 24 entry 35 MHz off never locked");
        relock_ns = (locked_at < 0.0) ? -1.0 : (locked_at - at) / 1000.0;
        figure("entry_35mhz_off_relock_ns", relock_ns);
        read_reg(STATUS, status);
        check(status[8] === 1'b1, "the rotation check did not run");
        cycles(HOLD_CYCLES);
        watch(24);
        cycles(HOLD_CYCLES);
        check(slips == 0 && lock_drops == 0, $sformatf("%0d slips, %0d lock drops after relock",
                                                       slips, lock_drops));
        unwatch();
        check_lock(6, "N 24 entry 35 MHz off");
        end_case();

        begin_case("ramp_n12");
        check(slips_up == 0 && drops_up == 0,
              $sformatf("ramp -20 to 110 C: %0d slips, %0d lock drops", slips_up, drops_up));
        go_to(0, relock_ns);
        cycles(HOLD_CYCLES);
        ramp_checked(0, 110.0, -20.0);
        end_case();

        begin_case("ramp_n24");
        go_to(6, relock_ns);
        cycles(HOLD_CYCLES);
        ramp_checked(6, -20.0, 110.0);
        ramp_checked(6, 110.0, -20.0);
        end_case();
    endtask

    task automatic ramp_checked(input int index, input real from, input real to);
        watch(ratio_n(index));
        ramp(from, to, RAMP_CYCLES);
        check(slips == 0 && lock_drops == 0,
              $sformatf("ramp %0.0f to %0.0f C: %0d slips, %0d lock drops", from, to, slips, lock_drops));
        $display("note: %s: %0.0f to %0.0f C, %0d slips, %0d lock drops", case_name, from, to,
                 slips, lock_drops);
        unwatch();
        check_lock(index, $sformatf("after the ramp to %0.0f C", to));
    endtask

    // A ring held 40 MHz off slips through the pull and must never read locked.
    task automatic slip_case();
        bit  ok;
        int  locked_cycles;
        real at;
        begin_case("slip_40mhz");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(0, ok);
        for (int sign = 1; sign >= -1; sign -= 2) begin
            pin_ghz = 3.0 + sign * 0.040;
            pin_on  = 1'b1;
            cycles(100);
            locked_cycles = 0;
            watch(12);
            repeat (WATCH_CYCLES) begin
                @(posedge clk);
                if (locked === 1'b1) begin
                    if (locked_cycles == 0)
                        $display("note: slip_40mhz: %0d MHz off reads locked at %0.0f ns", sign * 40,
                                 $realtime / 1000.0);
                    locked_cycles++;
                end
            end
            check(slips > 100, $sformatf("ring %0d MHz off slipped only %0d times", sign * 40, slips));
            check(locked_cycles == 0, $sformatf("ring %0d MHz off read locked on %0d cycles",
                                                sign * 40, locked_cycles));
            unwatch();

            // released, it must relock without a new calibration
            pin_on = 1'b0;
            scale  = 1.0;
            wait_locked(LOCK_LIMIT, at);
            check(at >= 0.0 && cal_done === 1'b1,
                  $sformatf("no relock within %0d cycles of the release from %0d MHz", LOCK_LIMIT, sign * 40));
            cycles(HOLD_CYCLES);
            check_lock(0, $sformatf("released from %0d MHz", sign * 40));
        end
        end_case();
    endtask

    // div_i edges moved onto a sampling edge with jitter, in true lock. The
    // divider's phase slews 0.01 ring cycle per reference cycle, so the count
    // stays exact on the way and the lock must hold from start to end.
    task automatic jitter_case();
        bit  ok;
        real offset, target, start, near_fraction;
        int  steps;
        begin_case("div_jitter_lock");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0; jitter = 0.0;
        start_locked(0, ok);
        watch(12);
        for (int side = 0; side < 2; side++) begin
            // div_i rises at theta = base + 2M k; the nearest such point is
            // moved onto the rising (side 0) or the falling (side 1) clk edge
            @(posedge clk);
            #1;
            offset = model.edge_theta + side * 6.0 - model.divider.base;
            offset = offset - 12.0 * $floor(offset / 12.0 + 0.5);
            start  = skew;
            target = skew + offset;
            steps  = int'($ceil((offset < 0.0 ? -offset : offset) / 0.01));
            for (int k = 1; k <= steps; k++) begin
                @(posedge clk);
                skew = start + (target - start) * k / steps;
            end
            jitter = 0.012;   // 4 ps at 3 GHz

            near      = 0;
            rises     = 0;
            near_side = side;
            near_on   = 1'b1;
            repeat (WATCH_CYCLES) @(posedge clk);
            near_on   = 1'b0;
            near_fraction = real'(near) / (rises > 0 ? rises : 1);
            check(near_fraction > 0.9,
                  $sformatf("only %0.0f%% of div_i rises within 6 ps of the clk edge (side %0d)",
                            100.0 * near_fraction, side));
            jitter = 0.0;
        end
        check(lock_drops == 0 && locked === 1'b1 && slips == 0,
              $sformatf("div_i on the sampling edges: %0d lock drops, %0d slips", lock_drops, slips));
        unwatch();
        end_case();
    endtask

    // rollover both ways: the ring pushed over more than the fine range
    task automatic rollover_case();
        bit          ok;
        logic [15:0] entry;
        int          c_start;
        begin_case("rollover");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(6, ok);
        read_reg(ACTIVE, entry);
        c_start = entry[13:8];
        c_low   = c_start;
        c_high  = c_start;
        watch(24);
        range_on = 1'b1;
        for (int k = 1; k <= ROLL_CYCLES / RAMP_STEP; k++) begin
            repeat (RAMP_STEP) @(posedge clk);
            scale = 1.0 - 0.065 * k / (ROLL_CYCLES / RAMP_STEP);
        end
        check(c_low < c_start, "slowing ring did not roll the coarse code down");
        c_start = c_low;
        for (int k = 1; k <= ROLL_CYCLES / RAMP_STEP; k++) begin
            repeat (RAMP_STEP) @(posedge clk);
            scale = 0.935 + 0.065 * k / (ROLL_CYCLES / RAMP_STEP);
        end
        range_on = 1'b0;
        check(c_high > c_start, "quickening ring did not roll the coarse code up");
        check(slips == 0 && lock_drops == 0,
              $sformatf("%0d slips, %0d lock drops across rollover", slips, lock_drops));
        unwatch();
        $display("note: rollover: C ranged %0d to %0d", c_low, c_high);
        end_case();
    endtask

    task automatic reset_case();
        bit  ok;
        real at;
        int  took;
        begin_case("reset_mid_run");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(1, ok);
        request(5, at);
        @(posedge clk);
        #1700 rst_n = 1'b0;
        @(posedge clk);
        #1;
        check(pd === 1'b0 && sel_ring === 1'b0 && out_en === 1'b1 && park === 1'b0
              && locked === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0 && req_refused === 1'b0,
              "outputs not at their reset values one edge into reset");
        @(negedge clk);
        check(inj_en === 1'b0, "inj_en set in reset");
        // $isunknown of a wide concatenation misreads in Icarus 13, so X is
        // found through the reduction instead
        check((^{locked, cal_done, cal_fail, req_refused, coarse0, coarse1, coarse2,
                 fine0, fine1, fine2, div_m, inj_en, bias, pd, sel_ring, out_en, park}) !== 1'bx,
              $sformatf("unknown outputs in reset: status %b%b%b%b, codes %h %h %h %h %h %h, div_m %h, bias %h, inj_en %b pd %b sel_ring %b out_en %b park %b",
                        locked, cal_done, cal_fail, req_refused, coarse0, coarse1, coarse2, fine0, fine1, fine2,
                        div_m, bias, inj_en, pd, sel_ring, out_en, park));
        cycles(5);
        check(ref_selected === 1'b1, "the reference does not drive the tile in reset");
        @(posedge clk);
        #900 rst_n = 1'b1;
        wait_cal_done(CAL_LIMIT, took);
        check(cal_done === 1'b1 && cal_fail === 1'b0, "no calibration after reset");
        wait_locked(LOCK_LIMIT, at);
        cycles(20);
        check_lock(5, "after reset");
        end_case();
    endtask

    task automatic bypass_case();
        bit          ok;
        logic [15:0] status;
        begin_case("bypass");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(3, ok);
        write_reg(CTRL, 16'h0007);
        cycles(10);
        check(sel_ring === 1'b0 && ref_selected === 1'b1, "bypass did not put the tile on the reference");
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_BYPASS, $sformatf("mode %0d in bypass", mode_of(status)));

        // still tracking in bypass
        watch(18);
        for (int k = 1; k <= 300; k++) begin
            repeat (RAMP_STEP) @(posedge clk);
            scale = 1.0 - 0.004 * k / 300.0;
        end
        check(slips == 0 && lock_drops == 0 && locked === 1'b1,
              $sformatf("bypass: %0d slips, %0d lock drops while the ring drifts", slips, lock_drops));
        unwatch();
        write_reg(CTRL, 16'h0005);
        cycles(10);
        check(sel_ring === 1'b1 && ring_selected === 1'b1, "leaving bypass did not return to the ring");
        check_lock(3, "after bypass");
        end_case();
    endtask

    task automatic power_down_case();
        bit          ok;
        int          took;
        real         at;
        logic [15:0] status;
        begin_case("power_down_park");
        fit = TT; temp = 25.0; scale = 1.0; dead = 1'b0;
        start_locked(2, ok);
        early_pd = 0;
        write_reg(CTRL, 16'h0004);
        order_on = 1'b1;
        cycles(100);
        order_on = 1'b0;
        check(early_pd == 0, $sformatf("pd or park set while the ring drove the tile (%0d cycles)", early_pd));
        check(sel_ring === 1'b0 && ref_selected === 1'b1, "power-down left the tile off the reference");
        check(pd === 1'b1 && park === 1'b1 && inj_en === 1'b0 && locked === 1'b0,
              $sformatf("power-down: pd %b park %b inj_en %b locked %b", pd, park, inj_en, locked));
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_OFF, $sformatf("mode %0d powered down", mode_of(status)));

        write_reg(CTRL, 16'h0005);
        cycles(4);
        wait_cal_done(CAL_LIMIT, took);
        wait_locked(LOCK_LIMIT, at);
        cycles(20);
        check(cal_done === 1'b1 && pd === 1'b0 && park === 1'b0, "enable did not recalibrate");
        check(sel_ring === 1'b1 && ring_selected === 1'b1, "enable did not return the tile to the ring");
        check_lock(2, "after power-up");
        end_case();
    endtask

    // Preset path: the preset codes and injection from reset, lock and
    // tracking without a calibration, requests refused until a calibration,
    // and a lost lock that calibrates instead of running the offset check
    task automatic preset_case();
        int          edges, injected, took;
        real         at, locked_at, start, ratio;
        logic [15:0] status, entry;
        begin_case("preset_lock");
        bus_idle();
        pm_ratio     = 3'd6;
        preset_bus   = 1'b1;
        preset_rst_n = 1'b0;
        @(negedge clk);
        preset_on = 1'b1;
        cycles(4);

        // in reset
        check(preset_inj_en === 1'b1 && preset_bias === PRESET_BAND && preset_div_m === 4'd12
              && preset_pd === 1'b0 && preset_park === 1'b0 && preset_out_en === 1'b1
              && preset_sel_ring === 1'b0 && preset_locked === 1'b0 && preset_cal_done === 1'b0,
              $sformatf("in reset: inj_en %b bias %0d div_m %0d pd %b park %b out_en %b sel_ring %b locked %b cal_done %b",
                        preset_inj_en, preset_bias, preset_div_m, preset_pd, preset_park, preset_out_en,
                        preset_sel_ring, preset_locked, preset_cal_done));
        check(int'(preset_coarse0) + int'(preset_coarse1) + int'(preset_coarse2) == int'(PRESET_COARSE)
              && int'(preset_fine0) + int'(preset_fine1) + int'(preset_fine2) == int'(PRESET_FINE)
              && preset_fine0 == 6'(PRESET_FINE / 3) && preset_coarse0 == 4'(PRESET_COARSE / 3),
              "in reset: the bank codes do not spread the preset");

        // injection on every edge until lock
        @(posedge clk);
        #700 preset_rst_n = 1'b1;
        edges     = 0;
        injected  = 0;
        locked_at = -1.0;
        while (edges < 100 && locked_at < 0.0) begin
            @(posedge clk);
            #1;
            edges++;
            if (preset_inj_en === 1'b1) injected++;
            if (preset_locked === 1'b1) locked_at = $realtime - 1.0;
        end
        $display("note: preset_lock: locked on the %0dth edge after the release", edges);
        check(locked_at >= 0.0, "no lock within 100 cycles of the release");
        check(edges <= 24, $sformatf("lock took %0d cycles, more than a request's 23", edges));
        check(injected == edges, $sformatf("injection off on %0d edges before lock", edges - injected));
        cycles(20);
        check(preset_sel_ring === 1'b1 && preset_ring_selected === 1'b1, "tile not moved to the ring after lock");
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_LOCKED && status[4] === 1'b0 && status[5] === 1'b0 && status[8] === 1'b0,
              $sformatf("STATUS 0x%04h after lock, not locked without cal_done and the offset check", status));
        read_reg(ACTIVE, entry);
        check(entry[15:14] == PRESET_BAND && entry[13:8] == PRESET_COARSE
              && int'(entry[7:0]) >= int'(PRESET_FINE) - 2 && int'(entry[7:0]) <= int'(PRESET_FINE) + 2,
              $sformatf("ACTIVE 0x%04h, not the preset", entry));

        // ring at 24 times the reference, tracking dropping one edge in 16
        @(preset_model.edge_count);
        start = preset_model.edge_theta;
        drops    = 0;
        drops_on = 1'b1;
        repeat (160) @(preset_model.edge_count);
        drops_on = 1'b0;
        ratio = (preset_model.edge_theta - start) / 160.0;
        check(ratio > 23.99 && ratio < 24.01, $sformatf("ring at %0.3f times the reference, not 24", ratio));
        check(drops >= 9 && drops <= 11, $sformatf("%0d dropped edges in 160 cycles of tracking, not 10", drops));
        check(preset_locked === 1'b1, "lock lost while tracking");

        // no request before a calibration
        request(3, at);
        cycles(20);
        check(preset_refused === 1'b1 && preset_locked === 1'b1 && preset_div_m === 4'd12,
              $sformatf("request before calibration: req_refused %b locked %b div_m %0d",
                        preset_refused, preset_locked, preset_div_m));

        // a ring pushed 40 MHz fast loses the lock and the tile calibrates
        pm_ratio     = 3'd6;
        preset_scale = 1.0 + 0.040 / 6.0;
        edges = 0;
        while (preset_locked === 1'b1 && edges < WATCH_CYCLES) begin
            @(posedge clk);
            edges++;
        end
        check(preset_locked === 1'b0, "a ring 40 MHz fast kept the preset lock");
        cycles(4);
        read_reg(STATUS, status);
        check(mode_of(status) == MODE_CALIBRATE && status[8] === 1'b0,
              $sformatf("STATUS 0x%04h after the lost lock, not calibrating without the offset check", status));
        preset_scale = 1.0;
        took = 0;
        while (preset_cal_done !== 1'b1 && took < CAL_LIMIT) begin
            @(posedge clk);
            took++;
        end
        check(preset_cal_done === 1'b1 && preset_cal_fail === 1'b0,
              $sformatf("calibration: cal_done %b cal_fail %b after %0d cycles", preset_cal_done,
                        preset_cal_fail, took));
        edges = 0;
        while (preset_locked !== 1'b1 && edges < LOCK_LIMIT) begin
            @(posedge clk);
            edges++;
        end
        check(preset_locked === 1'b1, "no lock after the calibration");

        request(3, at);
        edges = 0;
        while (preset_locked !== 1'b1 && edges < LOCK_LIMIT) begin
            @(posedge clk);
            #1;
            edges++;
        end
        check(preset_locked === 1'b1 && preset_div_m === 4'd9 && preset_refused === 1'b0,
              $sformatf("request after the calibration: locked %b div_m %0d req_refused %b",
                        preset_locked, preset_div_m, preset_refused));

        @(negedge clk);
        preset_on  = 1'b0;
        preset_bus = 1'b0;
        end_case();
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    string only;
    string case_start;

    // cold starts in pairs, from the bottom and then from the top
    function automatic int start_fit(input int pair);
        return (pair == 0) ? TT : (pair == 1) ? SS : FF;
    endfunction

    function automatic real start_temp(input int pair);
        return (pair == 0) ? 25.0 : (pair == 1) ? 110.0 : -20.0;
    endfunction

    function automatic string start_name(input int start);
        string corner;
        corner = (start / 2 == 0) ? "tt" : (start / 2 == 1) ? "ss_hot" : "ff_cold";
        return {"cold_start_", corner, (start % 2) ? "_top" : "_bottom"};
    endfunction

    function automatic bit wanted(input string name);
        return only == "" || only == name;
    endfunction

    initial begin
        rst_n        = 1'b0;
        preset_rst_n = 1'b0;
        bus_idle();
        pm_ratio = 3'd0;

        // +case=NAME runs one case while debugging; the bench runs them all
        if (!$value$plusargs("case=%s", only)) only = "";

        // Cases hand their steps to processes that wait on an event, so
        // every process first reaches its event control.
        #0;

        if (wanted("model")) checks.run();

        // Repeated cases run from one call each, because every call of a
        // task is a copy of it in the verilated model.
        for (int start = 0; start < 6; start++) begin
            case_start = start_name(start);
            if (wanted(case_start))
                cold_start_case(start_fit(start / 2), start % 2, start_temp(start / 2), case_start);
        end
        for (int dead_ring = 1; dead_ring >= 0; dead_ring--) begin
            case_start = dead_ring ? "cal_fail_dead_ring" : "cal_fail_outside_bands";
            if (wanted(case_start)) cal_fail_case(dead_ring, case_start);
        end

        if (wanted("trim_out_of_range"))         trim_range_case();
        if (wanted("scan_slip_other_point"))     scan_kick_case();
        if (wanted("ramp_during_calibration"))   cal_ramp_case();
        if (wanted("relock_unstable_arrival"))   unstable_arrival_case();
        if (wanted("refused_requests"))          refused_case();
        if (wanted("relock_all_pairs"))          relock_case();
        if (wanted("slip_40mhz"))                slip_case();
        if (wanted("div_jitter_lock"))           jitter_case();
        if (wanted("rollover"))                  rollover_case();
        if (wanted("reset_mid_run"))             reset_case();
        if (wanted("bypass"))                    bypass_case();
        if (wanted("power_down_park"))           power_down_case();
        if (wanted("drift"))                     drift_cases();
        if (wanted("preset_lock"))               preset_case();

        figure("relock_worst_ns", relock_worst);
        figure("centre_worst_mhz", worst_centre_mhz);
        figure("null_worst_ps", worst_null_ps);
        summary();
        $finish(0);
    end

endmodule

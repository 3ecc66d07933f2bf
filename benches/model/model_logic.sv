// ------------------------------------------------------------------------------
// model_logic.sv    logic and detectors for the phase-domain model
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim passes each port as one 32-bit word, so the top keeps one input
// and one output vector, the first node of the instance as the MSB. The
// ring model delivers the divider levels for the rotational detector
// (fd_i, fd_q) already sampled on the rising reference edge and ahead of
// that clock edge, and the sampler levels (stage0, stage2) after it, as the
// sense amplifiers decide. Only div_i runs free, for the cycle counter.
module model_logic (
    input  logic [11:0] pins_in,
    output logic [28:0] pins_out
);

    // ==========================================================================
    // Pins
    // ==========================================================================

    logic       clk, rst_n, pm_req;
    logic [2:0] pm_ratio;
    logic       div_i, fd_i, fd_q, stage0, stage2, search_top;

    logic [15:0] prdata;
    logic        pready, pslverr;
    logic        fd_up, fd_beat, bb_early, bb_pol, ref_selected, ring_selected;
    logic        locked, cal_done, cal_fail, req_refused;
    logic [3:0]  coarse0, coarse1, coarse2, div_m;
    logic [5:0]  fine0, fine1, fine2;
    logic [1:0]  bias;
    logic        inj_en, pd, sel_ring, out_en, park;
    logic [6:0]  trim;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata;

    logic [5:0] coarse;
    logic [7:0] fine;

    assign {clk, rst_n, pm_req, pm_ratio, div_i, fd_i, fd_q, stage0, stage2, search_top} = pins_in;

    // every step of C or F moves one stage by one unit, so the sums carry
    // the whole bank state
    assign coarse = 6'(coarse0) + 6'(coarse1) + 6'(coarse2);
    assign fine   = 8'(fine0) + 8'(fine1) + 8'(fine2);

    assign pins_out = {coarse, fine, bias, div_m, trim, inj_en, pd};

    // ==========================================================================
    // Logic and detectors
    // ==========================================================================

    tileclock_logic dut (
        .clk, .rst_n, .pm_ratio, .pm_req, .psel, .penable, .pwrite, .paddr, .pwdata,
        .prdata, .pready, .pslverr, .fd_up, .fd_beat, .bb_early, .bb_pol, .div_i,
        .ref_selected, .locked, .cal_done, .cal_fail, .req_refused, .coarse0, .coarse1,
        .coarse2, .fine0, .fine1, .fine2, .div_m, .inj_en, .bias, .pd, .sel_ring, .out_en,
        .park, .trim
    );

    // rotational detector, as benches/logic/fd_rot_model.sv without its
    // output delay, which Verilator would not take
    logic i, q, last_i, last_q, step;

    assign step = (q ^ last_q) & ~(i ^ last_i);

    initial begin
        {i, q, last_i, last_q} = 4'b0000;
        fd_up   = 1'b0;
        fd_beat = 1'b0;
    end

    always @(posedge clk) begin
        if (step) begin
            fd_beat <= last_i;
            fd_up   <= ~(q ^ i);
        end
        i      <= fd_i;
        q      <= fd_q;
        last_i <= i;
        last_q <= q;
    end

    out_buf_model switch (
        .clk, .running(~pd), .sel_ring, .en(out_en), .park, .ref_selected, .ring_selected
    );

    // On a pulsed edge the timing sampler reads the shorted stage 0, which
    // follows stage 2 inverted.
    logic pulsed;

    always @(posedge clk) pulsed <= inj_en === 1'b1;

    assign bb_pol   = stage2;
    assign bb_early = pulsed ? ~stage2 : stage0;

    // ==========================================================================
    // Search from the top of the coarse range
    // ==========================================================================
    // With search_top high the tile is disabled after reset release and
    // enabled again with CTRL.search_top set, as software would do.

    int         apb_step;
    logic [2:0] release_count;

    initial begin
        $display("model_logic: start");
        psel          = 1'b0;
        penable       = 1'b0;
        pwrite        = 1'b0;
        paddr         = 6'd0;
        pwdata        = 16'd0;
        apb_step      = 0;
        release_count = 3'd0;
    end

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            apb_step      <= 0;
            release_count <= 3'd0;
            psel          <= 1'b0;
            penable       <= 1'b0;
        end else if (search_top === 1'b1 && apb_step < 6) begin
            if (release_count != 3'd4) begin
                release_count <= release_count + 3'd1;
            end else begin
                apb_step <= apb_step + 1;
                case (apb_step)
                    0, 3: begin
                        psel    <= 1'b1;
                        penable <= 1'b0;
                        pwrite  <= 1'b1;
                        paddr   <= 6'h00;
                        pwdata  <= (apb_step == 0) ? 16'h000c : 16'h000d;
                    end
                    1, 4: penable <= 1'b1;
                    default: begin
                        psel    <= 1'b0;
                        penable <= 1'b0;
                        pwrite  <= 1'b0;
                    end
                endcase
            end
        end
    end

    // ==========================================================================
    // Table report
    // ==========================================================================
    // The code table is printed when calibration ends and at every accepted
    // or refused request, before the entry is loaded.

    logic cal_done_last;

    initial cal_done_last = 1'b0;

    task automatic print_table(input string when);
        for (int k = 0; k < 7; k++)
            $display("model_logic: %s at %0t entry %0d band %0d coarse %0d fine %0d trim %0d %0d",
                     when, $time, k, dut.bands[k], dut.coarses[k], dut.fines[k],
                     dut.trims_zero[k], dut.trims_one[k]);
    endtask

    always @(posedge clk) begin
        cal_done_last <= cal_done;
        if (cal_done === 1'b1 && cal_done_last !== 1'b1)
            print_table(cal_fail === 1'b1 ? "failed" : "calibrated");
        if (pm_req === 1'b1)
            print_table("request");
    end

    // ==========================================================================
    // Status report
    // ==========================================================================
    // locked, cal_done and cal_fail reach the bench as text instead of through
    // bridges, because every bridge is evaluated on each iteration of every
    // time point. They are printed on the falling clock edge after the rising
    // edge they follow, numbered from 0, once at the first and then on every
    // change.

    int         edge_count;
    logic [2:0] status_last;
    logic       status_sent;

    initial begin
        edge_count  = -1;
        status_last = 3'b000;
        status_sent = 1'b0;
    end

    always @(posedge clk) edge_count <= edge_count + 1;

    always @(negedge clk) begin
        if (edge_count >= 0 && (!status_sent || {locked, cal_done, cal_fail} != status_last)) begin
            $display("model_logic: status edge %0d locked %0d done %0d fail %0d", edge_count,
                     locked, cal_done, cal_fail);
            status_last <= {locked, cal_done, cal_fail};
            status_sent <= 1'b1;
        end
    end

endmodule

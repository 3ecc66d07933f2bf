// ------------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of the logic around reset
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_reset;

    localparam int PERIOD = 4000;
    localparam int ROUNDS = 4;

    // ==========================================================================
    // Logic
    // ==========================================================================

    logic        clk = 1'b0;
    logic        rst_n;
    logic [2:0]  pm_ratio;
    logic        pm_req;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [15:0] pwdata;
    logic        fd_up, fd_beat, bb_early, bb_pol, div_i, ref_selected;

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

    // ==========================================================================
    // Inputs
    // ==========================================================================
    // While driven is clear every input is unknown. Otherwise the inputs take
    // fresh random values a quarter period after each falling edge, and div_i
    // toggles at random points of its own.

    bit driven = 1'b0;

    task automatic unknown_inputs();
        {pm_ratio, pm_req, psel, penable, pwrite, paddr, pwdata} = 'x;
        {fd_up, fd_beat, bb_early, bb_pol, div_i, ref_selected} = 'x;
    endtask

    task automatic random_inputs();
        pm_ratio     = 3'($urandom);
        pm_req       = 1'($urandom);
        psel         = 1'($urandom);
        penable      = 1'($urandom);
        pwrite       = 1'($urandom);
        paddr        = 6'($urandom);
        pwdata       = 16'($urandom);
        fd_up        = 1'($urandom);
        fd_beat      = 1'($urandom);
        bb_early     = 1'($urandom);
        bb_pol       = 1'($urandom);
        ref_selected = 1'($urandom);
    endtask

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (driven) random_inputs();
    end

    always begin
        #(200 + $urandom % 1800);
        if (driven) div_i = (div_i === 1'b1) ? 1'b0 : 1'b1;
    end

    // ==========================================================================
    // Count of unknown output bits
    // ==========================================================================

    int unknown_total = 0;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        string names;
        count = 0;
        names = "";
        `define OUTPUT(signal, width) \
            if (unknown_bits(64'(signal), width) > 0) begin \
                count += unknown_bits(64'(signal), width); \
                names = {names, " ", `"signal`"}; \
            end
        `OUTPUT(prdata, 16)
        `OUTPUT(pready, 1)
        `OUTPUT(pslverr, 1)
        `OUTPUT(locked, 1)
        `OUTPUT(cal_done, 1)
        `OUTPUT(cal_fail, 1)
        `OUTPUT(req_refused, 1)
        `OUTPUT(coarse0, 4)
        `OUTPUT(coarse1, 4)
        `OUTPUT(coarse2, 4)
        `OUTPUT(fine0, 6)
        `OUTPUT(fine1, 6)
        `OUTPUT(fine2, 6)
        `OUTPUT(div_m, 4)
        `OUTPUT(inj_en, 1)
        `OUTPUT(bias, 2)
        `OUTPUT(pd, 1)
        `OUTPUT(sel_ring, 1)
        `OUTPUT(out_en, 1)
        `OUTPUT(park, 1)
        `OUTPUT(trim, 7)
        `undef OUTPUT
        unknown_total += count;
        if (count > 0) $display("%s: %0d unknown bits in%s", when, count, names);
        else           $display("%s: every output known", when);
    endtask

    // ==========================================================================
    // Rounds
    // ==========================================================================
    // The first round starts from power-up with every input unknown, later
    // ones assert reset at a random point of a running cycle, with unknown
    // inputs in odd rounds and random ones in even rounds. Outputs are
    // sampled one rising edge into reset and four edges after release, the
    // last two of them past the reset synchroniser.

    initial begin
        rst_n = 1'b0;
        div_i = 1'bx;
        unknown_inputs();

        for (int round = 0; round < ROUNDS; round++) begin
            if (round > 0) begin
                #($urandom % PERIOD);
                rst_n = 1'b0;
                if (round % 2) begin
                    driven = 1'b0;
                    unknown_inputs();
                    div_i = 1'bx;
                end
            end
            @(posedge clk);
            #1;
            sample($sformatf("round %0d, first edge in reset", round));

            repeat (3) @(posedge clk);
            driven = 1'b1;
            random_inputs();
            div_i = 1'($urandom);
            #(1 + $urandom % (PERIOD - 2));
            rst_n = 1'b1;
            repeat (4) @(posedge clk);
            #1;
            sample($sformatf("round %0d, after release", round));
            repeat (200) @(posedge clk);
        end

        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule

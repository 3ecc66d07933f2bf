// ------------------------------------------------------------------------------
// tb_loop_trim.sv    preset trims on the loop bench's d_cosim top
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tb_loop_trim;

    localparam int PERIOD = 4000;

    int passed = 0;
    int failed = 0;

    logic        clk = 1'b0, rst_n = 1'b1, bb_pol = 1'b0;
    logic [31:0] pins_out;
    logic [6:0]  trim;

    // trims of unequal codes, so a swap or a bit-reversed port shows
    loop_logic #(
        .PRESET_RATIO     (3'd6),
        .PRESET_BAND      (2'd2),
        .PRESET_COARSE    (6'd5),
        .PRESET_FINE      (8'd118),
        .PRESET_TRIM_ZERO (66),
        .PRESET_TRIM_ONE  (81)
    ) dut (
        .pins_in  ({clk, rst_n, 1'b0, bb_pol, 1'b0, 1'b0, 1'b0, 1'b1}),
        .pins_out (pins_out),
        .trim     (trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps: trim %0d", name, $time, trim);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #100 check(trim == 7'd64, "trim is the nominal code in reset");
        #1000 rst_n = 1'b1;
        cycles(8);
        check(trim == 7'd66, "bb_pol 0 takes the preset trim of lock point zero");
        bb_pol = 1'b1;
        cycles(4);
        check(trim == 7'd81, "bb_pol 1 takes the preset trim of lock point one");
        bb_pol = 1'b0;
        cycles(4);
        check(trim == 7'd66, "bb_pol 0 again takes lock point zero's trim");
        $finish;
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule

// ------------------------------------------------------------------------------
// lock_detect.sv    lock and slip detection over a sliding window
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module lock_detect #(
    parameter int WINDOW     = 8,
    parameter int POL_SETTLE = 2
) (
    input  logic clk,
    input  logic reset_n,
    input  logic restart,
    input  logic exact_rise,
    input  logic exact_fall,
    input  logic pol,
    input  logic beat,
    output logic lock_ok,
    output logic slip
);

    localparam int RUN_WIDTH = $clog2(WINDOW + 1);
    localparam logic [RUN_WIDTH-1:0] FULL = RUN_WIDTH'(WINDOW);

    // ==========================================================================
    // Runs of good cycles
    // ==========================================================================
    // Each condition keeps a run of cycles in which it held, saturating at the
    // window, so lock means the last WINDOW cycles were all good: one count
    // per cycle on either capture and the lock point unchanged. The
    // rotational detector must show no ordered rotation, which takes two
    // beats. A single beat is allowed, because a quadrant edge of the divided
    // clock that sits on the sampling edge in true lock can set fd_beat once.

    logic [RUN_WIDTH-1:0] rise_run, fall_run, pol_run;
    logic [WINDOW-1:0]    beats;
    logic                 pol_last, beat_last;
    logic [1:0]           settle;
    logic                 pol_judged;

    // The sequencer releases restart four edges after injection resumes, so
    // the first comparison here sets the second pulse's bb_pol against the
    // first. A ring that arrived between stage 2's crossing and the unstable
    // point changes bb_pol once on its way to the lock point, within those
    // pulses, so bb_pol is judged from the third pulse on and the cycles
    // before count as good.
    assign pol_judged = settle == 2'(POL_SETTLE);

    function automatic logic [RUN_WIDTH-1:0] advance(input logic [RUN_WIDTH-1:0] run,
                                                     input logic good);
        if (!good)       return '0;
        if (run == FULL) return run;
        return run + 1'b1;
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_run  <= '0;
            fall_run  <= '0;
            pol_run   <= '0;
            beats     <= '0;
            pol_last  <= 1'b0;
            beat_last <= 1'b0;
            settle    <= '0;
        end else begin
            pol_last  <= pol;
            beat_last <= beat;
            if (restart) begin
                rise_run <= '0;
                fall_run <= '0;
                pol_run  <= '0;
                beats    <= '0;
                settle   <= '0;
            end else begin
                rise_run <= advance(rise_run, exact_rise);
                fall_run <= advance(fall_run, exact_fall);
                pol_run  <= advance(pol_run, pol == pol_last || !pol_judged);
                beats    <= {beats[WINDOW-2:0], beat != beat_last};
                if (!pol_judged) settle <= settle + 2'd1;
            end
        end
    end

    assign lock_ok = (rise_run == FULL || fall_run == FULL) && pol_run == FULL && $countones(beats) < 2;

    // ==========================================================================
    // Slip since the restart
    // ==========================================================================
    // A slipping ring moves the lock point twice per slipped ring cycle. One
    // change with an exact count can be the pull-in choosing the other lock
    // point, so it is not taken as a slip, and neither is a beat, because a
    // pull-in across a quadrant of the divided clock gives one.

    logic [1:0] pol_changes;
    logic       rise_missed, fall_missed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pol_changes <= '0;
            rise_missed <= 1'b0;
            fall_missed <= 1'b0;
        end else if (restart) begin
            pol_changes <= '0;
            rise_missed <= 1'b0;
            fall_missed <= 1'b0;
        end else begin
            if (pol != pol_last && pol_judged && pol_changes != 2'd3) pol_changes <= pol_changes + 2'd1;
            if (!exact_rise) rise_missed <= 1'b1;
            if (!exact_fall) fall_missed <= 1'b1;
        end
    end

    assign slip = pol_changes >= 2'd2 || (rise_missed && fall_missed);

endmodule

// ------------------------------------------------------------------------------
// trim_search.sv    sampler trim where the decision changes sign
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

// The sign convention of the sampler's trim is taken from the decisions
// themselves: both end codes are judged first, and they must disagree, or
// the null lies outside the trim's span and the search fails. Bisection then
// keeps the decision of the low end at low and the other at high, so the
// result is the last code on the low end's side.
module trim_search #(
    parameter int TRIM_BITS = 7,
    parameter int DECISIONS = 4,
    parameter int SETTLE    = 6
) (
    input  logic                 clk,
    input  logic                 reset_n,
    input  logic                 start,
    input  logic                 decided,
    input  logic                 decision,
    output logic                 busy,
    output logic                 done,
    output logic                 fail,
    output logic [TRIM_BITS-1:0] trim,
    output logic [TRIM_BITS-1:0] result
);

    localparam logic [TRIM_BITS-1:0] TOP = '1;
    localparam int VOTE_WIDTH = $clog2(DECISIONS + 1) + 1;

    typedef enum logic [1:0] {IDLE, LOW_END, HIGH_END, BISECT} phase_t;

    phase_t                       phase;
    logic [TRIM_BITS-1:0]         low, high;
    logic                         low_sign;
    logic signed [VOTE_WIDTH-1:0] votes;
    logic [VOTE_WIDTH-1:0]        heard;
    logic [2:0]                   age;
    logic                         verdict;
    logic                         judged;
    logic [TRIM_BITS-1:0]         middle;
    logic [TRIM_BITS-1:0]         next_low, next_high;

    // A decision reaches here three cycles after its dropped edge, so one
    // heard within SETTLE cycles of a trim change may belong to the old trim.
    assign judged  = decided && age == 3'(SETTLE) && heard != VOTE_WIDTH'(DECISIONS);
    assign verdict = votes >= 0;
    assign middle    = TRIM_BITS'(({1'b0, low} + {1'b0, high}) >> 1);
    assign next_low  = (verdict == low_sign) ? trim : low;
    assign next_high = (verdict == low_sign) ? high : trim;
    assign busy    = phase != IDLE;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase    <= IDLE;
            low      <= '0;
            high     <= TOP;
            low_sign <= 1'b0;
            votes    <= '0;
            heard    <= '0;
            age      <= '0;
            trim     <= '0;
            result   <= '0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (age != 3'(SETTLE)) age <= age + 3'd1;
            if (judged) begin
                votes <= decision ? votes + 1'b1 : votes - 1'b1;
                heard <= heard + 1'b1;
            end

            if (start) begin
                phase <= LOW_END;
                trim  <= '0;
                low   <= '0;
                high  <= TOP;
                votes <= '0;
                heard <= '0;
                age   <= '0;
                fail  <= 1'b0;
            end else if (phase != IDLE && heard == VOTE_WIDTH'(DECISIONS)) begin
                votes <= '0;
                heard <= '0;
                age   <= '0;
                case (phase)
                    LOW_END: begin
                        low_sign <= verdict;
                        trim     <= TOP;
                        phase    <= HIGH_END;
                    end
                    HIGH_END: begin
                        if (verdict == low_sign) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end else begin
                            trim  <= middle;
                            phase <= BISECT;
                        end
                    end
                    default: begin
                        low  <= next_low;
                        high <= next_high;
                        if (next_high - next_low == TRIM_BITS'(1)) begin
                            phase  <= IDLE;
                            done   <= 1'b1;
                            result <= next_low;
                        end else begin
                            trim <= TRIM_BITS'(({1'b0, next_low} + {1'b0, next_high}) >> 1);
                        end
                    end
                endcase
            end
        end
    end

endmodule

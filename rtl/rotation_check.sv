// ------------------------------------------------------------------------------
// rotation_check.sv    free-running offset from the sampler rotation
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module rotation_check #(
    parameter int EDGES = 24
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              start,
    input  logic              early,
    input  logic              pol,
    input  logic [4:0]        ratio_n,
    input  logic [15:0]       slope,
    output logic              busy,
    output logic              done,
    output logic signed [8:0] steps
);

    // Fine steps for one reference cycle of phase per edge, over the band's
    // measured slope: 5229 x 2^17 (see code_table for the slope's scale).
    localparam logic [31:0] STEP_SCALE = 32'd685375488;

    // ==========================================================================
    // Sector order
    // ==========================================================================
    // With injection off, (early, pol) are the signs of stages 0 and 2. A
    // fast ring advances its phase at each edge through 10, 11, 01, 00, a
    // slow one the other way. Two sectors in a row always span half a ring
    // cycle, whatever the split of 120 and 60 degrees, so only even numbers
    // of transitions are timed.

    function automatic logic [1:0] ahead(input logic [1:0] sector);
        case (sector)
            2'b10:   return 2'b11;
            2'b11:   return 2'b01;
            2'b01:   return 2'b00;
            default: return 2'b10;
        endcase
    endfunction

    typedef enum logic [1:0] {IDLE, MEASURE, DIVIDE} state_t;

    state_t            state;
    logic [1:0]        sector;
    logic [1:0]        now;
    logic [4:0]        edge_index;
    logic              started;
    logic [4:0]        first_edge;
    logic signed [3:0] turns;
    logic signed [3:0] timed_turns;
    logic [4:0]        timed_edges;
    logic signed [3:0] turns_next;
    logic              forward, backward;

    assign now      = {early, pol};
    assign forward  = now == ahead(sector);
    assign backward = sector == ahead(now);

    always_comb begin
        turns_next = turns;
        if (started && forward)  turns_next = turns + 4'sd1;
        if (started && backward) turns_next = turns - 4'sd1;
    end

    // ==========================================================================
    // Steps from turns and time
    // ==========================================================================

    logic        divide_start;
    logic        divide_done;
    logic        divide_busy;
    logic [39:0] numerator;
    logic [31:0] denominator;
    logic [8:0]  magnitude;
    logic [3:0]  turns_size;

    assign turns_size  = timed_turns < 0 ? 4'(-timed_turns) : 4'(timed_turns);
    assign numerator   = 40'(STEP_SCALE) * 40'(turns_size);
    assign denominator = 32'(timed_edges) * 32'(ratio_n) * 32'(ratio_n) * 32'(slope);

    divider #(
        .NUM_WIDTH (40),
        .DEN_WIDTH (32),
        .QUO_WIDTH (8)
    ) divide (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .busy        (divide_busy),
        .done        (divide_done),
        .quotient    (magnitude[7:0])
    );

    assign magnitude[8] = 1'b0;

    // ==========================================================================
    // Measurement
    // ==========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            sector       <= 2'b00;
            edge_index   <= '0;
            started      <= 1'b0;
            first_edge   <= '0;
            turns        <= '0;
            timed_turns  <= '0;
            timed_edges  <= '0;
            divide_start <= 1'b0;
            done         <= 1'b0;
            steps        <= '0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state       <= MEASURE;
                    sector      <= now;
                    edge_index  <= '0;
                    started     <= 1'b0;
                    turns       <= '0;
                    timed_turns <= '0;
                    timed_edges <= '0;
                end

                MEASURE: begin
                    sector     <= now;
                    edge_index <= edge_index + 5'd1;
                    if (!started && (forward || backward)) begin
                        started    <= 1'b1;
                        first_edge <= edge_index;
                    end
                    turns <= turns_next;
                    if (started && (forward || backward) && turns_next != 0 && !turns_next[0]) begin
                        timed_turns <= turns_next;
                        timed_edges <= edge_index - first_edge;
                    end
                    if (edge_index == 5'(EDGES - 1) || turns_next == 4'sd4 || turns_next == -4'sd4) begin
                        state <= DIVIDE;
                        divide_start <= 1'b1;
                    end
                end

                default: if (divide_done) begin
                    state <= IDLE;
                    done  <= 1'b1;
                    if (timed_turns == 0) steps <= '0;
                    else if (timed_turns < 0) steps <= -$signed(magnitude);
                    else steps <= $signed(magnitude);
                end
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule

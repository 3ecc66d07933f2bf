// ------------------------------------------------------------------------------
// divider.sv    sequential restoring divider
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module divider #(
    parameter int NUM_WIDTH = 40,
    parameter int DEN_WIDTH = 24,
    parameter int QUO_WIDTH = 16
) (
    input  logic                 clk,
    input  logic                 reset_n,
    input  logic                 start,
    input  logic [NUM_WIDTH-1:0] numerator,
    input  logic [DEN_WIDTH-1:0] denominator,
    output logic                 busy,
    output logic                 done,
    output logic [QUO_WIDTH-1:0] quotient
);

    localparam int STEP_WIDTH = $clog2(QUO_WIDTH + 1);
    localparam int WIDE       = (NUM_WIDTH > DEN_WIDTH) ? NUM_WIDTH : DEN_WIDTH;

    logic [DEN_WIDTH:0]    remainder;
    logic [QUO_WIDTH-1:0]  low_bits;
    logic [DEN_WIDTH-1:0]  divisor;
    logic [STEP_WIDTH-1:0] steps;
    logic [DEN_WIDTH:0]    shifted;
    logic                  fits;
    logic [QUO_WIDTH-1:0]  next_bits;

    assign shifted   = {remainder[DEN_WIDTH-1:0], low_bits[QUO_WIDTH-1]};
    assign fits      = shifted >= {1'b0, divisor};
    assign next_bits = {low_bits[QUO_WIDTH-2:0], fits};

    // A quotient that does not fit, or a zero divisor, saturates at once, so
    // the caller sees all ones rather than a wrapped value.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            low_bits  <= '0;
            divisor   <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                if (WIDE'(numerator >> QUO_WIDTH) >= WIDE'(denominator)) begin
                    quotient <= '1;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end else begin
                    remainder <= (DEN_WIDTH + 1)'(numerator >> QUO_WIDTH);
                    low_bits  <= numerator[QUO_WIDTH-1:0];
                    divisor   <= denominator;
                    steps     <= STEP_WIDTH'(QUO_WIDTH);
                    busy      <= 1'b1;
                end
            end else if (busy) begin
                remainder <= fits ? shifted - {1'b0, divisor} : shifted;
                low_bits  <= next_bits;
                steps     <= steps - 1'b1;
                if (steps == STEP_WIDTH'(1)) begin
                    quotient <= next_bits;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule

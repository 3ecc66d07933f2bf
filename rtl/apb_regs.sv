// ------------------------------------------------------------------------------
// apb_regs.sv    APB register block
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module apb_regs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        bypass,
    output logic        track_en,
    output logic        search_top,
    output logic        recalibrate,
    output logic        clear_refused,
    output logic        ratio_write,
    output logic [2:0]  ratio_data,
    output logic [2:0]  table_index,

    input  logic [15:0] status,
    input  logic [2:0]  ratio,
    input  logic [15:0] active_entry,
    input  logic [15:0] table_entry,
    input  logic [10:0] equiv,
    input  logic [1:0]  temp_set,
    input  logic [11:0] band_top,
    input  logic [11:0] band_bottom,
    input  logic [3:0]  detectors,
    input  logic [15:0] table_trims,
    input  logic [7:0]  trim
);

    localparam logic [5:0] CTRL         = 6'h00;
    localparam logic [5:0] CMD          = 6'h01;
    localparam logic [5:0] STATUS       = 6'h02;
    localparam logic [5:0] RATIO        = 6'h03;
    localparam logic [5:0] ACTIVE       = 6'h04;
    localparam logic [5:0] TABLE_INDEX  = 6'h05;
    localparam logic [5:0] TABLE_ENTRY  = 6'h06;
    localparam logic [5:0] COARSE_EQUIV = 6'h07;
    localparam logic [5:0] TEMP_SET     = 6'h08;
    localparam logic [5:0] BAND_TOP     = 6'h09;
    localparam logic [5:0] BAND_BOTTOM  = 6'h0a;
    localparam logic [5:0] DETECTORS    = 6'h0b;
    localparam logic [5:0] TABLE_TRIM   = 6'h0c;
    localparam logic [5:0] TRIM         = 6'h0d;

    assign pready = 1'b1;

    // ==========================================================================
    // Decode
    // ==========================================================================

    logic        mapped;
    logic        writable;
    logic [15:0] read_value;

    always_comb begin
        mapped     = 1'b1;
        writable   = 1'b0;
        read_value = '0;
        case (paddr)
            CTRL: begin
                writable   = 1'b1;
                read_value = {12'd0, search_top, track_en, bypass, enable};
            end
            CMD:          writable = 1'b1;
            STATUS:       read_value = status;
            RATIO: begin
                writable   = 1'b1;
                read_value = {13'd0, ratio};
            end
            ACTIVE:       read_value = active_entry;
            TABLE_INDEX: begin
                writable   = 1'b1;
                read_value = {13'd0, table_index};
            end
            TABLE_ENTRY:  read_value = table_entry;
            COARSE_EQUIV: read_value = {5'd0, equiv};
            TEMP_SET:     read_value = {14'd0, temp_set};
            BAND_TOP:     read_value = {4'd0, band_top};
            BAND_BOTTOM:  read_value = {4'd0, band_bottom};
            DETECTORS:    read_value = {12'd0, detectors};
            TABLE_TRIM:   read_value = table_trims;
            TRIM:         read_value = {8'd0, trim};
            default:      mapped = 1'b0;
        endcase
    end

    // ==========================================================================
    // Transfers
    // ==========================================================================
    // Read data and the error are registered in the setup phase, so both
    // are steady through the access phase and every output leaves a flop.

    logic setup;
    logic access;
    logic refused;

    assign setup   = psel && !penable;
    assign access  = psel && penable && pwrite;
    assign refused = !mapped || (pwrite && !writable);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata  <= pwrite ? 16'd0 : read_value;
            pslverr <= refused;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b1;
            bypass        <= 1'b0;
            track_en      <= 1'b1;
            search_top    <= 1'b0;
            table_index   <= '0;
            recalibrate   <= 1'b0;
            clear_refused <= 1'b0;
            ratio_write   <= 1'b0;
            ratio_data    <= '0;
        end else begin
            recalibrate   <= 1'b0;
            clear_refused <= 1'b0;
            ratio_write   <= 1'b0;
            if (access && !refused) begin
                case (paddr)
                    CTRL: {search_top, track_en, bypass, enable} <= pwdata[3:0];
                    CMD: begin
                        recalibrate   <= pwdata[0];
                        clear_refused <= pwdata[1];
                    end
                    RATIO: begin
                        ratio_write <= 1'b1;
                        ratio_data  <= pwdata[2:0];
                    end
                    TABLE_INDEX: table_index <= pwdata[2:0];
                    default: ;
                endcase
            end
        end
    end

endmodule

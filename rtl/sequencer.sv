// Readout sequencer of one four-row column: reset, select, double sampling, transfer, the valid strobe and the gate-line filter.

`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 200000  // loop settling after reset, 20 ms at 10 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] rst,    // pixel reset, active high
    output logic [3:0] sel_b,  // row select, active low
    output logic       shs,
    output logic       shr,
    output logic       xfer,
    output logic       valid,
    output logic       filt    // gate-line filter in, its bypass open
);

    // SLOT TIMING, IN CLOCKS OF THE ROW
    localparam logic [7:0] ROW_END    = 199;
    localparam logic [7:0] XFER_OFF   = 15;
    localparam logic [7:0] SHS_ON     = 20;
    localparam logic [7:0] SHS_OFF    = 30;
    localparam logic [7:0] RST_ON     = 35;
    localparam logic [7:0] RST_OFF    = 75;
    localparam logic [7:0] SHR_ON     = 85;
    localparam logic [7:0] SHR_OFF    = 95;
    localparam logic [7:0] SEL_OFF    = 100;
    localparam logic [7:0] XFER_ON    = 105;
    localparam logic [7:0] VALID_ON   = 125;
    localparam logic [7:0] VALID_OFF  = 10;

    localparam int SETTLE_WIDTH = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES + 1) : 1;

    logic [7:0]              tick;
    logic [1:0]              row;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic                    settled;
    logic [3:0]              armed;       // row was reset while settled, so its next pair is a full integration
    logic                    pair_valid;  // pair in the sampling capacitors is from a full integration

    // RESET SYNCHRONIZER
    // rst_n asserts every output at once and is released on the second clock edge after it rises.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ROW AND SLOT COUNTERS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tick <= '0;
            row  <= '0;
        end else if (tick == ROW_END) begin
            tick <= '0;
            row  <= row + 2'd1;
        end else begin
            tick <= tick + 8'd1;
        end
    end

    // LOOP SETTLE COUNT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES);
            settled      <= (SETTLE_CYCLES == 0);
        end else if (settle_count != '0) begin
            settle_count <= settle_count - 1'b1;
            settled      <= (settle_count == 1);
        end
    end

    // FULL-INTEGRATION BOOKKEEPING
    // A row is armed by a reset pulse that starts after the settle count and cleared in reset,
    // so the flush frame and every pair integrated while the loop settles stay invalid.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            armed      <= '0;
            pair_valid <= 1'b0;
        end else begin
            if (tick == SHS_ON)
                pair_valid <= armed[row];
            if (tick == RST_ON && settled)
                armed[row] <= 1'b1;
        end
    end

    // REGISTERED OUTPUTS
    // In reset every pixel is held in reset with its row released, so the FDs idle at VRST, and the
    // gate-line filter is bypassed until the settle count expires, so the loop settles the line directly.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst   <= 4'b1111;
            sel_b <= 4'b1111;
            shs   <= 1'b0;
            shr   <= 1'b0;
            xfer  <= 1'b0;
            valid <= 1'b0;
            filt  <= 1'b0;
        end else begin
            filt <= settled;

            for (int i = 0; i < 4; i++) begin
                rst[i]   <= (row == 2'(i)) && (tick >= RST_ON) && (tick < RST_OFF);
                sel_b[i] <= !((row == 2'(i)) && (tick < SEL_OFF));
            end
            shs <= (tick >= SHS_ON) && (tick < SHS_OFF);
            shr <= (tick >= SHR_ON) && (tick < SHR_OFF);

            if (tick == XFER_ON)
                xfer <= 1'b1;
            else if (tick == XFER_OFF)
                xfer <= 1'b0;

            if (tick == VALID_ON && pair_valid)
                valid <= 1'b1;
            else if (tick == VALID_OFF)
                valid <= 1'b0;
        end
    end

endmodule

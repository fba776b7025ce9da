// Pribal gain-step control

`timescale 1ns / 1ps

module pribal_gain_control #(parameter int DWELL_CYCLES = 4096) (
    input  logic clk,
    input  logic rst_n,
    input  logic request_low,
    output logic gain_low
);

    localparam int COUNT_BITS = (DWELL_CYCLES > 1) ? $clog2(DWELL_CYCLES) : 1;
    localparam logic [COUNT_BITS-1:0] DWELL_FULL = COUNT_BITS'(DWELL_CYCLES - 1);

    logic request_meta;
    logic request_sync;
    logic [COUNT_BITS-1:0] dwell_count;

    // Synchronise the AGC request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            request_meta <= request_low;
            request_sync <= request_meta;
        end
    end

    // Step the gain once the dwell has run out
    // The counter is loaded full at reset, so the first change also waits a whole dwell.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_low <= 1'b0;
            dwell_count <= DWELL_FULL;
        end else if (dwell_count != '0) begin
            dwell_count <= dwell_count - 1'b1;
        end else if (request_sync != gain_low) begin
            gain_low <= request_sync;
            dwell_count <= DWELL_FULL;
        end
    end

endmodule

// Gain-step control for the mixed-signal bench

`timescale 1ns / 1ps

module gainstep_top (
    input  logic clk,
    input  logic rst_n,
    input  logic request_low,
    output logic gain_low
);

    // Shorten the dwell to keep the transistor run short
    // The product keeps 4096 cycles. 2048 cycles (64 us) still leave a whole settling
    // limit between two changes.
    pribal_gain_control #(.DWELL_CYCLES(2048)) control (
        .clk(clk),
        .rst_n(rst_n),
        .request_low(request_low),
        .gain_low(gain_low)
    );

endmodule

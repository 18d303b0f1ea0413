// ----------------------------------------------------------------------------
// anorad_cosim.sv    Controller wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module anorad_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fast,
    input  logic        cal,
    input  logic        d,
    output logic [18:0] word,
    output logic [9:0]  code,
    output logic        eoc,
    output logic [15:0] back_sum
);

    anorad_ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .fast  (fast),
        .cal   (cal),
        .d     (d),
        .word  (word),
        .code  (code),
        .eoc   (eoc)
    );

    // calibration back-end sum of the last frame, for the convert bench
    assign back_sum = controller.last_back_sum[15:0];

endmodule

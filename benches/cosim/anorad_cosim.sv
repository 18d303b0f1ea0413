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
    output logic [6:0]  word,
    output logic [9:0]  code,
    output logic        eoc,
    output logic [15:0] back_sum
);

    // The bridges report a level between their thresholds as unknown. Taking
    // unknown as low makes each edge one clean transition in Verilog.
    logic clk_level, rst_level, fast_level, cal_level, d_level;

    assign clk_level  = (clk === 1'b1);
    assign rst_level  = (rst_n === 1'b1);
    assign fast_level = (fast === 1'b1);
    assign cal_level  = (cal === 1'b1);
    assign d_level    = (d === 1'b1);

    anorad_ctrl controller (
        .clk   (clk_level),
        .rst_n (rst_level),
        .fast  (fast_level),
        .cal   (cal_level),
        .d     (d_level),
        .word  (word),
        .code  (code),
        .eoc   (eoc)
    );

    // calibration back-end sum of the last frame, for the convert bench
    assign back_sum = controller.last_back_sum[15:0];

endmodule

// ----------------------------------------------------------------------------
// anorad_stage.sv    Real-number model of the residue stage and phases
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module anorad_stage #(
    parameter real REFERENCE   = 0.6,
    parameter real GAIN_A      = 1.869,
    parameter real GAIN_B      = 1.869,
    parameter real DAC_A       = 0.5,
    parameter real DAC_B       = 0.5,
    parameter real TRANSFER    = 2.0 / 2.07,
    parameter real OFFSET      = 0.0,
    parameter real THRESHOLD   = 0.0
) (
    input  logic        clk,
    input  logic [6:0]  word,
    input  real         vin,
    output logic        d
);

    // word bits, as in the controller
    localparam int AMP = 0, IN = 1, ZERO = 2, XFER = 3, FORCE_EN = 4, FORCE_VAL = 5;

    logic [6:0] applied  = '0;
    logic       decision = 1'b0;
    real        output_v = 0.0;
    real        held_a   = 0.0;
    real        held_b   = 0.0;

    // the comparator's latch, read by the controller on the falling edge
    assign d = decision;

    // V(k+1) = G (V(k) - (2 D(k) - 1) DAC VR), transfer V = G_T Vin
    always @(posedge clk) begin
        real sign;

        decision = word[FORCE_EN] ? word[FORCE_VAL] : output_v > THRESHOLD;
        sign     = decision ? 1.0 : -1.0;

        if (applied[AMP])
            held_b = output_v;
        else
            held_a = applied[IN] ? vin : applied[ZERO] ? 0.0 : output_v;
        applied = word;

        if (applied[AMP])
            output_v = applied[XFER] ? TRANSFER * held_a + OFFSET
                                     : GAIN_A * (held_a - sign * DAC_A * REFERENCE) + OFFSET;
        else
            output_v = GAIN_B * (held_b - sign * DAC_B * REFERENCE) + OFFSET;
    end

endmodule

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
    input  logic [18:0] word,
    input  real         vin,
    output logic        d
);

    // word bits, as in the controller
    localparam int A_TOP = 0, A_RST = 1, A_FB = 2, A_O1 = 3, A_AMP = 6, A_IN = 7, A_ZERO = 8;
    localparam int B_TOP = 9, B_RST = 10, B_FB = 11, B_O1 = 12, B_AMP = 15;
    localparam int FORCE_EN = 16, FORCE_VAL = 17;

    logic [18:0] applied      = '0;
    logic        decision     = 1'b0;
    real         output_v     = 0.0;
    real         held_a       = 0.0;
    real         held_b       = 0.0;

    always @(negedge clk)
        d <= decision;

    always @(posedge clk) begin
        logic strobe;
        real  next_a, next_b, residue;

        // strobe, then the set that sampled holds its value
        strobe   = output_v > THRESHOLD;
        decision = word[FORCE_EN] ? word[FORCE_VAL] : strobe;

        next_a = held_a;
        next_b = held_b;
        if (applied[A_TOP]) next_a = applied[A_RST] ? 0.0 : applied[A_IN] ? vin : applied[A_ZERO] ? 0.0 : output_v;
        if (applied[B_TOP]) next_b = applied[B_RST] ? 0.0 : output_v;
        held_a = next_a;
        held_b = next_b;
        applied = word;

        // output of the new cycle
        residue = 0.0;
        if (applied[A_FB])
            residue = applied[A_AMP] ? GAIN_A * (held_a - (decision ? 1.0 : -1.0) * DAC_A * REFERENCE) + OFFSET
                    : applied[A_O1] ? TRANSFER * held_a + OFFSET : OFFSET;
        else if (applied[B_FB])
            residue = applied[B_AMP] ? GAIN_B * (held_b - (decision ? 1.0 : -1.0) * DAC_B * REFERENCE) + OFFSET
                    : applied[B_O1] ? TRANSFER * held_b + OFFSET : OFFSET;
        output_v = residue;
    end

endmodule

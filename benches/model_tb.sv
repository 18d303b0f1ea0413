// ----------------------------------------------------------------------------
// model_tb.sv    Calibration and sine through the controller and model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    `include "anorad_weights.svh"
    `include "model_code.svh"

    localparam real HALF_PERIOD = 312.5;
    localparam real FULL_SCALE  = 0.6;
    localparam int  SINE_POINTS = 4096;
    localparam int  SINE_CYCLES = 409;
    localparam real SINE_LEVEL  = 0.5347;     // -1 dBFS of 0.6 V

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       d;
    logic [6:0] word;
    logic [9:0] code;
    logic       eoc;
    real        vin = 0.0;
    int         failures = 0;
    logic [12:1][15:0] weight;

    anorad_ctrl  controller (.clk, .rst_n, .fast(1'b0), .cal, .d, .word, .code, .eoc);
    anorad_model stage      (.clk, .word, .vin, .d);

    always #(HALF_PERIOD) clk = !clk;

    // decisions of the frame that the controller is converting, D1 first
    logic [11:0] frame_decisions;
    always @(negedge clk)
        if (controller.count >= 4'd2 && controller.count <= 4'd13)
            frame_decisions[13 - controller.count] = d;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        int handle;
        logic [11:0] held;

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (40) @(posedge clk);

        // calibration
        cal = 1'b1;
        @(posedge clk);
        cal = 1'b0;
        wait (controller.calibrating);
        wait (!controller.calibrating);
        handle = $fopen("weights.txt", "w");
        for (int k = 1; k <= 12; k++) begin
            weight[k] = controller.weight[k];
            $fwrite(handle, "%0d\n", weight[k]);
            if (k <= 8)
                $display("model_weight %0d %0.4f true %0.4f", k, weight[k] / 16.0,
                         stage.true_weight(k, 9));
        end
        $fclose(handle);

        // sine, one frame a sample through the controller; the code formula
        // of the ramp bench is checked against every code
        handle = $fopen("sine_codes.txt", "w");
        @(posedge eoc);
        for (int n = 0; n < SINE_POINTS + 2; n++) begin
            vin = SINE_LEVEL * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * n / SINE_POINTS);
            @(posedge eoc);
            held = frame_decisions;
            #1;
            if (n >= 2) begin
                $fwrite(handle, "%0d\n", code);
                if (code_of(held, weight) != code) begin
                    failures++;
                    if (failures <= 5)
                        $display("model_code_mismatch sample %0d controller %0d formula %0d",
                                 n, code, code_of(held, weight));
                end
            end
        end
        $fclose(handle);

        $display("model_code_mismatches = %0d", failures);
        $finish;
    end

endmodule

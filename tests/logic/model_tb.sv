// ----------------------------------------------------------------------------
// model_tb.sv    Stage model's weights and fast path against its clocked path
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam int IN = 1, FAST_MODE = 6;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        fast  = 1'b0;
    logic        d;
    logic [6:0]  word;
    logic [9:0]  code;
    logic        eoc;
    real         vin   = -0.6;
    real         half_period = 312.5;

    anorad_ctrl  controller (.clk, .rst_n, .fast, .cal(1'b0), .d, .word, .code, .eoc);
    anorad_model clocked    (.clk, .word, .vin, .d);
    anorad_model direct     (.clk(1'b0), .word(7'd0), .vin(0.0), .d());

    always #(half_period) clk = !clk;

    // ------------------------------------------------------------------------
    // Frames of the clocked model
    // ------------------------------------------------------------------------
    int          cycle_index = -1;
    bit          sampling_before = 1'b0;
    logic [11:0] decisions, expected;
    int          frames = 0;
    int          mismatches = 0;
    int          level = 0;

    always @(posedge clk) begin
        if (word[IN] && !sampling_before) begin
            cycle_index = 0;
            expected    = direct.convert(vin, word[FAST_MODE]);
        end else if (cycle_index >= 0) begin
            cycle_index = cycle_index + 1;
        end
        sampling_before = word[IN];
    end

    // the first two frames follow the reset words, which the direct model
    // never saw, so its history differs there
    always @(negedge clk) begin
        if (cycle_index >= 2 && cycle_index <= 13)
            decisions[13 - cycle_index] = d;
        if (cycle_index == 14) begin
            if (level >= 2) begin
                frames++;
                if (decisions !== expected) begin
                    mismatches++;
                    $display("note: vin %.4f clocked %b direct %b", vin, decisions, expected);
                end
            end
            level++;
            vin = -0.62 + 1.24 * ((level * 37) % 61) / 60.0;
            if (level == 40) begin
                fast        = 1'b1;
                half_period = 125.0;
            end
        end
    end

    initial begin
        if ($test$plusargs("weights")) begin
            #1;
            for (int k = 1; k <= 12; k++)
                $display("true_weight %0d %.9f %.9f", k, direct.true_weight(k, 9),
                         direct.true_weight(k, 13));
            $finish;
        end

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        wait (level == 80);
        $display("compare frames = %0d mismatches = %0d", frames, mismatches);
        $finish;
    end

endmodule

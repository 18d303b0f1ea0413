// ----------------------------------------------------------------------------
// calibration_tb.sv    Calibrated weights against the model's true weights
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration_tb;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        fast  = 1'b0;
    logic        cal   = 1'b0;
    logic        d;
    logic [6:0]  word;
    logic [9:0]  code;
    logic        eoc;
    real         vin   = 0.0;
    real         half_period = 312.5;

    anorad_ctrl  controller (.clk, .rst_n, .fast, .cal, .d, .word, .code, .eoc);
    anorad_model stage      (.clk, .word, .vin, .d);

    always #(half_period) clk = !clk;

    initial begin
        int  top, first_fixed, clocks;
        real measured [1:8];
        real expected [1:8];
        real product, square, scale, error, worst, worst_raw;

        if ($test$plusargs("fast")) begin
            fast        = 1'b1;
            half_period = 125.0;
            top         = 5;
        end else begin
            top         = 8;
        end
        first_fixed = top + 1;

        // calibration requested in the middle of a conversion
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge eoc);
        repeat (7) @(posedge clk);
        cal = 1'b1;
        @(posedge clk);
        cal = 1'b0;

        @(negedge eoc);
        clocks = 0;
        do begin
            @(negedge clk);
            clocks++;
        end while (eoc !== 1'b1);
        $display("calibration frames = %0d", clocks / 16 - 1);

        // one common scale, fitted over the calibrated bits
        product = 0.0;
        square  = 0.0;
        for (int k = 1; k <= top; k++) begin
            measured[k] = controller.weight[k] / 16.0;
            expected[k] = stage.true_weight(k, first_fixed);
            product += measured[k] * expected[k];
            square  += expected[k] * expected[k];
        end
        scale = product / square;

        worst     = 0.0;
        worst_raw = 0.0;
        for (int k = 1; k <= top; k++) begin
            error = measured[k] - scale * expected[k];
            $display("weight %0d measured %.4f true %.4f error %.4f", k, measured[k],
                     expected[k], error);
            if ((error < 0 ? -error : error) > worst) worst = error < 0 ? -error : error;
            error = measured[k] - expected[k];
            if ((error < 0 ? -error : error) > worst_raw) worst_raw = error < 0 ? -error : error;
        end
        $display("scale = %.6f", scale);
        $display("worst_raw_error = %.4f", worst_raw);
        $display("worst_error = %.4f", worst);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// fast_path_tb.sv    Ramp code density through the model's fast path
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fast_path_tb;

    localparam real RADIX    = 1.869;
    localparam real TRANSFER = 2.0 / 2.07;

    logic       clk  = 1'b0;
    logic [6:0] word = '0;
    logic       d;
    real        vin  = 0.0;

    anorad_model stage (.clk, .word, .vin, .d);

    int hits [1024];

    // 10-bit codes with nominal weights over a ramp a little wider than full
    // scale, 1,024 conversions a code by default
    initial begin
        int          total, code;
        real         weight [1:12];
        real         centre, gain, sum, mean, step, worst;
        logic [11:0] decisions;

        if (!$value$plusargs("conversions=%d", total)) total = 1 << 20;
        #1;

        centre = 0.0;
        for (int k = 1; k <= 12; k++) begin
            weight[k] = $floor(16.0 * RADIX ** (12 - k) + 0.5) / 16.0;
            centre += weight[k] / 2.0;
        end
        gain = 512.0 / (TRANSFER * RADIX ** 11);

        for (int n = 0; n < total; n++) begin
            decisions = stage.convert(-0.6 + 1.2 * (n + 0.5) / total, 1'b0);
            sum = 0.0;
            for (int k = 1; k <= 12; k++)
                if (decisions[12 - k]) sum += weight[k];
            code = $rtoi($floor(gain * (sum - centre) + 0.5)) + 512;
            if (code < 0) code = 0;
            if (code > 1023) code = 1023;
            hits[code]++;
        end

        // end codes hold the overrange and are left out
        mean = 0.0;
        for (int c = 1; c <= 1022; c++) mean += hits[c];
        mean  = mean / 1022.0;
        worst = 0.0;
        for (int c = 1; c <= 1022; c++) begin
            step = hits[c] / mean - 1.0;
            if ((step < 0.0 ? -step : step) > worst) worst = step < 0.0 ? -step : step;
        end
        $display("fast path conversions = %0d", total);
        $display("fast path hits_per_code = %.1f", mean);
        $display("fast path dnl_lsb = %.3f", worst);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// ramp_tb.sv    Calibrated ramp through the model's fast path
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ramp_tb;

    `include "anorad_weights.svh"
    `include "model_code.svh"

    // 10 % past full scale, so both end codes fill with the calibrated gain
    // about 2 % low and the code at zero input moved with the sum of the
    // calibrated weights; every other code gets about 1,330 conversions, and
    // at least 1,024 for a converter gain up to 30 % high
    localparam int  RAMP_POINTS = 1500000;
    localparam real RAMP_SPAN   = 0.66;

    logic       clk  = 1'b0;
    logic [6:0] word = '0;
    logic       d;
    real        vin  = 0.0;

    anorad_model stage (.clk, .word, .vin, .d);

    initial begin
        string path;
        int    handle, status;
        logic [12:1][15:0] weight;
        int    value;

        #1;
        if (!$value$plusargs("weights=%s", path))
            $fatal(1, "ramp_tb: no +weights=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "ramp_tb: cannot open %s", path);
        for (int k = 1; k <= 12; k++) begin
            status = $fscanf(handle, "%d", value);
            weight[k] = 16'(value);
            if (status != 1 || value <= 0 || value > 65535)
                $fatal(1, "ramp_tb: %s holds no weight %0d", path, k);
        end
        $fclose(handle);

        handle = $fopen("ramp_codes.txt", "w");
        for (int n = 0; n < RAMP_POINTS; n++)
            $fwrite(handle, "%0d\n",
                    code_of(stage.convert(-RAMP_SPAN + 2.0 * RAMP_SPAN * n / (RAMP_POINTS - 1), 1'b0),
                            weight));
        $fclose(handle);
        $display("ramp_conversions = %0d", RAMP_POINTS);
        $finish;
    end

endmodule

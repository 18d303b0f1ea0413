// ----------------------------------------------------------------------------
// ramp_tb.sv    Controller with an ideal stage, DC codes in both modes
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ramp_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fast = 1'b0;
    logic        cal = 1'b0;
    logic        d;
    logic [6:0]  word;
    logic [9:0]  code;
    logic        eoc;
    real         vin = 0.0;
    real         half_period = 312.5;
    int          failures = 0;
    int          checks = 0;
    real         worst = 0.0;

    anorad_ctrl controller (.clk, .rst_n, .fast, .cal, .d, .word, .code, .eoc);
    anorad_stage stage (.clk, .word, .vin, .d);

    always #(half_period) clk = !clk;

    task automatic convert_at(input real level, input int bits);
        real lsb, expected, error;
        int  ideal;
        vin = level;
        @(posedge eoc);
        @(posedge eoc);
        lsb      = 1.2 / (1 << bits);
        ideal    = $rtoi($floor(level / lsb + 0.5)) + (1 << (bits - 1));
        if (ideal > (1 << bits) - 1) ideal = (1 << bits) - 1;
        if (ideal < 0) ideal = 0;
        expected = (bits == 10) ? ideal : ideal * 4;
        error    = (bits == 10) ? (code - expected) : (code - expected) / 4.0;
        if (error < 0) error = -error;
        if (error > worst) worst = error;
        checks++;
        if (error > 0.75) $display("large: %0d-bit vin %f code %0d expected %0d", bits, level, code, expected);
        if (error > 1.0) begin
            failures++;
            $display("miss: %0d-bit vin %f code %0d expected %0d", bits, level, code, expected);
        end
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int i = 0; i <= 40; i++) convert_at(-0.595 + i * 0.02975, 10);
        fast = 1'b1;
        half_period = 125.0;
        for (int i = 0; i <= 40; i++) convert_at(-0.595 + i * 0.02975, 8);
        $display("ramp checks = %0d", checks);
        $display("ramp worst_lsb = %f", worst);
        $display("ramp failures = %0d", failures);
        $finish;
    end

endmodule

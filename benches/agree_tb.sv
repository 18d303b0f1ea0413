// ----------------------------------------------------------------------------
// agree_tb.sv    DC codes of the model with nominal weights
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module agree_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fast = 1'b0;
    logic       d;
    logic [6:0] word;
    logic [9:0] code;
    logic       eoc;
    real        vin = 0.0;
    real        half_period = 312.5;

    anorad_ctrl  controller (.clk, .rst_n, .fast, .cal(1'b0), .d, .word, .code, .eoc);
    anorad_model stage      (.clk, .word, .vin, .d);

    always #(half_period) clk = !clk;

    // one line 'bits vin' for each input, the convert bench's own
    initial begin
        string path;
        int    handle, status, bits, count;
        real   level;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "agree_tb: no +inputs=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "agree_tb: cannot open %s", path);

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        count = 0;
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%d %f\n", bits, level);
            if (status != 2) break;
            if (bits != 8 && bits != 10)
                $fatal(1, "agree_tb: %0d bits in %s", bits, path);

            // a mode change takes effect at the next frame
            if ((bits == 8) != fast) begin
                fast = bits == 8;
                half_period = fast ? 125.0 : 312.5;
                repeat (2) @(posedge eoc);
            end
            vin = level;
            repeat (2) @(posedge eoc);
            #1;
            $display("agree_code bits %0d vin %+.4f code %0d", bits, level,
                     bits == 8 ? code >> 2 : code);
            count++;
        end
        $fclose(handle);
        if (count == 0)
            $fatal(1, "agree_tb: no inputs in %s", path);
        $display("agree_inputs = %0d", count);
        $finish;
    end

endmodule

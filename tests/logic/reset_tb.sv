// ----------------------------------------------------------------------------
// reset_tb.sv    Controller outputs stay known from the first reset on
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_10B  = 312.5;
    localparam real HALF_FAST = 125.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        fast = 1'b0;
    logic        cal  = 1'b0;
    logic        d;
    logic [6:0]  word;
    logic [9:0]  code;
    logic        eoc;
    real         vin = 0.1;
    real         half_period = HALF_10B;
    bit          running = 1'b1;

    bit          armed    = 1'b0;
    int          samples  = 0;
    int          unknown  = 0;
    int          eoc_seen = 0;

    anorad_ctrl  controller (.clk, .rst_n, .fast, .cal, .d, .word, .code, .eoc);
    anorad_model stage      (.clk, .word, .vin, .d);

    always #(half_period) if (running) clk = !clk;

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------
    // Every output is sampled on both clock edges and 1 ns after any change
    // of rst_n, from the first assertion of the reset on.
    task automatic sample(input string where);
        if (!armed) return;
        samples++;
        // a reduction over the outputs is unknown when any bit of them is
        if ((^{word, code, eoc}) === 1'bx) begin
            unknown++;
            if (unknown <= 20) $display("note: unknown output %s at %t: word %b code %b eoc %b", where, $time,
                     word, code, eoc);
        end
    endtask

    always @(clk) sample("at a clock edge");
    always @(rst_n) begin
        if (rst_n === 1'b0) armed = 1'b1;
        #1 sample("after rst_n");
    end
    always @(posedge eoc) eoc_seen++;

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // power-up: rst_n unknown, then asserted between clock edges
        #100 rst_n = 1'b0;
        clocks(3);
        #40 rst_n = 1'b1;
        clocks(3 * 16);

        // reset in the middle of a frame
        clocks(5);
        #57 rst_n = 1'b0;
        clocks(2);
        #300 rst_n = 1'b1;
        clocks(3 * 16);

        // reset with the clock stopped, released on the next edges
        running = 1'b0;
        #500 rst_n = 1'b0;
        #500 running = 1'b1;
        clocks(1);
        rst_n = 1'b1;
        clocks(3 * 16);

        // reset in the middle of a calibration
        cal = 1'b1;
        clocks(2);
        cal = 1'b0;
        clocks(40 * 16 + 9);
        #13 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        clocks(3 * 16);

        // fast mode, then a reset pulse shorter than a clock
        fast = 1'b1;
        half_period = HALF_FAST;
        clocks(3 * 16);
        #3 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        clocks(3 * 16);

        $display("reset samples = %0d unknown = %0d eocs = %0d", samples, unknown, eoc_seen);
        $finish;
    end

endmodule

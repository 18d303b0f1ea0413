// ----------------------------------------------------------------------------
// logic_tb.sv    Self-checking controller testbench around the stage model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam int  IN = 1, ZERO = 2, FAST_MODE = 6;
    localparam real RADIX       = 1.869;
    localparam real TRANSFER    = 2.0 / 2.07;
    localparam real HALF_10B    = 312.5;
    localparam real HALF_FAST   = 125.0;
    localparam int  FRAMES_10B  = 608;
    localparam int  FRAMES_FAST = 512;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        fast  = 1'b0;
    logic        cal   = 1'b0;
    logic        d;
    logic [6:0]  word;
    logic [9:0]  code;
    logic        eoc;
    real         vin   = 0.0;
    real         half_period = HALF_10B;

    int          checks   = 0;
    int          failures = 0;

    // DC inputs, full scale and within 1 mV of zero
    real         levels [7] = '{-0.59, -0.3, -0.0004, 0.0004, 0.12, 0.3, 0.59};

    anorad_ctrl  controller (.clk, .rst_n, .fast, .cal, .d, .word, .code, .eoc);
    anorad_model stage      (.clk, .word, .vin, .d);

    // bench clock follows the mode of the frame in progress
    always #(half_period) clk = !clk;
    always @(word[FAST_MODE]) half_period = word[FAST_MODE] ? HALF_FAST : HALF_10B;

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------
    task automatic check(input string name, input bit ok, input string detail = "");
        checks++;
        if (ok) begin
            $display("check %s pass", name);
        end else begin
            failures++;
            $display("check %s FAIL %s", name, detail);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real nominal(input int k);
        return $floor(16.0 * RADIX ** (12 - k) + 0.5) / 16.0;
    endfunction

    // ------------------------------------------------------------------------
    // Frame monitor
    // ------------------------------------------------------------------------
    // A frame starts at the rising edge whose word first selects the input
    // (or the zero input). The decision on the output of cycle m is latched
    // at the start of cycle m + 1, so it is read at the falling edge there.
    int          cycle_index    = -1;
    bit          frame_fast     = 1'b0;
    bit          frame_calibrate = 1'b0;
    bit          sampling_before = 1'b0;
    logic [12:1] decisions;
    int          codes_checked  = 0;
    int          code_errors    = 0;
    int          eoc_errors     = 0;
    int          conversions    = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle_index     <= -1;
            sampling_before <= 1'b0;
        end else begin
            if ((word[IN] || word[ZERO]) && !sampling_before) begin
                cycle_index     <= 0;
                frame_fast      <= word[FAST_MODE];
                frame_calibrate <= word[ZERO];
            end else if (cycle_index >= 0) begin
                cycle_index <= cycle_index + 1;
            end
            sampling_before <= word[IN] || word[ZERO];
        end
    end

    always @(negedge clk) begin
        if (rst_n && cycle_index >= 2 && cycle_index <= 13)
            decisions[cycle_index - 1] = d;

        if (rst_n && eoc === 1'b1) begin
            if (cycle_index != 15 || frame_calibrate) begin
                eoc_errors++;
                $display("note: eoc in cycle %0d of a %s frame at %t", cycle_index,
                         frame_calibrate ? "calibration" : "conversion", $time);
            end else begin
                check_code();
            end
        end else if (rst_n && cycle_index == 15 && !frame_calibrate) begin
            eoc_errors++;
            $display("note: conversion frame without eoc at %t", $time);
        end
    end

    // code from the frame's decisions and the controller's weights
    task automatic check_code();
        int  bits, top, actual;
        real sum, centre, gain, expected;

        bits   = frame_fast ? 9 : 12;
        top    = frame_fast ? 255 : 1023;
        sum    = 0.0;
        centre = 0.0;
        for (int k = 1; k <= bits; k++) begin
            if (decisions[k]) sum += controller.weight[k] / 16.0;
            centre += nominal(k) / 2.0;
        end
        gain     = (frame_fast ? 128.0 : 512.0) / (TRANSFER * RADIX ** 11);
        expected = gain * (sum - centre) + (frame_fast ? 128.0 : 512.0);
        actual   = frame_fast ? code[9:2] : code;

        codes_checked++;
        conversions++;
        if ((^code) === 1'bx
            || (frame_fast && code[1:0] != 2'b00)
            || (expected < -0.5 && actual != 0)
            || (expected > top + 0.5 && actual != top)
            || (expected >= -0.5 && expected <= top + 0.5 && magnitude(actual - expected) > 0.51)) begin
            code_errors++;
            $display("note: %s code %0d against %.3f at %t", frame_fast ? "fast" : "10-bit",
                     code, expected, $time);
        end
    endtask

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic frames(input int count);
        repeat (count) @(posedge eoc);
    endtask

    // the next count eocs arrive one frame apart, the first within a frame
    task automatic frames_on_time(input string name, input int count);
        int clocks, seen;
        clocks = 0;
        seen   = 0;
        while (seen < count && clocks <= 16 * (count + 1)) begin
            @(negedge clk);
            clocks++;
            if (eoc === 1'b1) seen++;
        end
        check(name, seen == count, $sformatf("%0d of %0d eocs in %0d clocks", seen, count, clocks));
    endtask

    // code of the conversion after the next one, so that vin is in place
    task automatic convert(input real level, output logic [9:0] result);
        vin = level;
        @(posedge eoc);
        @(posedge eoc);
        @(negedge clk);
        result = code;
    endtask

    task automatic pulse_cal();
        cal = 1'b1;
        @(posedge clk);
        @(posedge clk);
        cal = 1'b0;
    endtask

    // clocks from the eoc before a calibration to the one after, in frames
    task automatic calibration_frames(output int count);
        int clocks;
        @(negedge eoc);
        clocks = 0;
        do begin
            @(negedge clk);
            clocks++;
        end while (eoc !== 1'b1);
        count = clocks / 16 - 1;
    endtask

    task automatic reset_pulse(input string name, input real delay);
        #(delay);
        rst_n = 1'b0;
        #1;
        check(name, word === 7'd0 && code === 10'd0 && eoc === 1'b0,
              $sformatf("word %b code %b eoc %b", word, code, eoc));
        repeat (2) @(posedge clk);
        #(delay);
        rst_n = 1'b1;
    endtask

    // weights against the model's, after one common scale (the back end's)
    task automatic check_weights(input string name, input int top, input real tolerance);
        real measured [1:8], expected [1:8];
        real product, square, scale, error, worst;
        int  worst_bit;

        product = 0.0;
        square  = 0.0;
        for (int k = 1; k <= top; k++) begin
            measured[k] = controller.weight[k] / 16.0;
            expected[k] = stage.true_weight(k, top + 1);
            product += measured[k] * expected[k];
            square  += expected[k] * expected[k];
        end
        scale     = product / square;
        worst     = 0.0;
        worst_bit = 0;
        for (int k = 1; k <= top; k++) begin
            error = magnitude(measured[k] - scale * expected[k]);
            if (error > worst) begin
                worst     = error;
                worst_bit = k;
            end
        end
        $display("note: %s worst W(%0d) %.4f, scale %.6f", name, worst_bit, worst, scale);
        check({name, "_weights"}, worst <= tolerance,
              $sformatf("W(%0d) off by %.4f after scale %.6f", worst_bit, worst, scale));
        check({name, "_scale"}, magnitude(scale - 1.0) <= 0.01, $sformatf("scale %.6f", scale));
    endtask

    task automatic check_nominal(input string name, input int first);
        bit same;
        same = 1'b1;
        for (int k = first; k <= 12; k++)
            if (controller.weight[k] !== 16'(int'(nominal(k) * 16.0))) same = 1'b0;
        check(name, same);
    endtask

    task automatic check_monitor(input string name);
        check({name, "_codes"}, code_errors == 0 && codes_checked > 0,
              $sformatf("%0d of %0d codes wrong", code_errors, codes_checked));
        check({name, "_eoc"}, eoc_errors == 0, $sformatf("%0d eoc errors", eoc_errors));
        code_errors   = 0;
        eoc_errors    = 0;
        codes_checked = 0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        logic [9:0] result;
        int         count;

        // power-up reset
        repeat (3) @(posedge clk);
        check_nominal("reset_weights", 1);
        rst_n = 1'b1;

        // 10-bit conversions and overrange
        foreach (levels[i]) convert(levels[i], result);
        convert(0.7, result);
        check("overrange_high_10b", result == 10'd1023, $sformatf("code %0d", result));
        convert(-1.0, result);
        check("overrange_low_10b", result == 10'd0, $sformatf("code %0d", result));
        check_monitor("convert_10b");

        // mode change in the middle of a frame, both ways
        vin = 0.25;
        @(posedge eoc);
        repeat (5) @(posedge clk);
        fast = 1'b1;
        frames(3);
        foreach (levels[i]) convert(levels[i], result);
        convert(1.0, result);
        check("overrange_high_fast", result == 10'd1020, $sformatf("code %0d", result));
        convert(-0.7, result);
        check("overrange_low_fast", result == 10'd0, $sformatf("code %0d", result));
        repeat (9) @(posedge clk);
        fast = 1'b0;
        frames(3);
        check_monitor("mode_change");

        // calibration asked for during a conversion, cal held high throughout
        vin = -0.2;
        @(posedge eoc);
        repeat (6) @(posedge clk);
        cal = 1'b1;
        calibration_frames(count);
        check("calibration_frames_10b", count == FRAMES_10B, $sformatf("%0d frames", count));
        frames_on_time("calibration_10b_once", 4);
        cal = 1'b0;
        check_weights("calibration_10b", 8, 0.1);
        check_nominal("calibration_10b_uncalibrated", 9);
        foreach (levels[i]) convert(levels[i], result);
        check_monitor("calibration_10b");

        // reset in the middle of a frame
        vin = 0.41;
        @(posedge eoc);
        repeat (6) @(posedge clk);
        reset_pulse("reset_mid_frame_outputs", 97.0);
        check_nominal("reset_mid_frame_weights", 1);
        frames_on_time("reset_mid_frame_resumes", 3);
        check_monitor("reset_mid_frame");

        // reset in the middle of a calibration
        @(posedge eoc);
        pulse_cal();
        repeat (100 * 16) @(posedge clk);
        reset_pulse("reset_mid_calibration_outputs", 211.0);
        check_nominal("reset_mid_calibration_weights", 1);
        frames_on_time("reset_mid_calibration_resumes", 3);
        check_monitor("reset_mid_calibration");

        // calibration in fast mode, from nominal weights; a fast-mode LSB is
        // four 10-bit LSBs, so the tolerance is four times wider
        fast = 1'b1;
        frames(2);
        pulse_cal();
        calibration_frames(count);
        check("calibration_frames_fast", count == FRAMES_FAST, $sformatf("%0d frames", count));
        check_weights("calibration_fast", 5, 0.4);
        check_nominal("calibration_fast_uncalibrated", 6);
        foreach (levels[i]) convert(levels[i], result);
        check_monitor("calibration_fast");

        $display("summary conversions = %0d checks = %0d failures = %0d", conversions, checks,
                 failures);
        $finish;
    end

    // a hung sequence fails instead of running on
    initial begin
        #60ms;
        $display("summary timeout at %t", $time);
        $fatal(1, "logic_tb: sequence did not finish");
    end

endmodule

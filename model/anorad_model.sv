// ----------------------------------------------------------------------------
// anorad_model.sv    Real-number model of the residue stage
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module anorad_model (
    input  logic        clk,
    input  logic [6:0]  word,
    input  real         vin,
    output logic        d
);

    // word bits, as in the controller
    localparam int AMP = 0, IN = 1, ZERO = 2, XFER = 3, FORCE_EN = 4, FORCE_VAL = 5,
                   FAST_MODE = 6;

    localparam real REFERENCE = 0.6;
    localparam real RADIX     = 1.869;
    localparam int  SET_A     = 0, SET_B = 1;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam int COUNT = 20;

    string names [COUNT] = '{
        "a_c1_ff", "a_c2_ff", "a_c3_ff",
        "b_c1_ff", "b_c2_ff", "b_c3_ff",
        "cp_ff",
        "gain_zero", "gain_swing", "swing_v", "limit_v",
        "offset_mv", "threshold_mv",
        "slew_10b_v_per_us", "tau_10b_ns", "phase_10b_ns",
        "slew_fast_v_per_us", "tau_fast_ns", "phase_fast_ns",
        "noise_uv"
    };
    real values [COUNT];
    bit  seen   [COUNT];

    real c1 [2], c2 [2], c3 [2];
    real cp, gain_zero, compression, swing, limit, offset, threshold, noise;
    real slew [2], tau [2], phase [2];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic [6:0] applied  = '0;
    logic       decision = 1'b0;
    real        output_v = 0.0;
    real        held [2] = '{0.0, 0.0};
    integer     seed     = 1;

    assign d = decision;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic int parameter_index(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    // A line holds a name and a number; blank lines and lines starting with
    // # are skipped. Words are split by hand because $sscanf return counts
    // differ between simulators at the end of a line.
    function automatic bit is_space(input byte character);
        // space, tab, line feed and carriage return
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(input string text);
        int  i, digits;
        i      = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    // first three words of a line, and how many there are
    string line_words [3];

    function automatic int split_words(input string line);
        int count, start;
        count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (start >= 0) begin
                    if (count < 3) line_words[count] = line.substr(start, i - 1);
                    count++;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
        return count;
    endfunction

    task automatic read_parameters(input string path);
        int    handle, index, line_number, count;
        string line, name, number;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "anorad_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            count = split_words(line);
            if (count == 0) continue;
            name = line_words[0];
            if (name[0] == "#") continue;
            number = "";
            if (count == 2) number = line_words[1];
            if (!is_number(number))
                $fatal(1, "anorad_model: %s line %0d is not 'name value'", path, line_number);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "anorad_model: %s line %0d has unknown name %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "anorad_model: %s line %0d repeats %s", path, line_number, name);
            values[index] = number.atoreal();
            seen[index]   = 1'b1;
        end
        $fclose(handle);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "anorad_model: %s has no %s", path, names[i]);
    endtask

    function automatic real value_of(input string name);
        return values[parameter_index(name)];
    endfunction

    initial begin
        string path;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "anorad_model: no +model_params=PATH");
        if (!$value$plusargs("model_seed=%d", seed))
            $fatal(1, "anorad_model: no +model_seed=N");
        read_parameters(path);

        c1[SET_A]   = value_of("a_c1_ff");
        c2[SET_A]   = value_of("a_c2_ff");
        c3[SET_A]   = value_of("a_c3_ff");
        c1[SET_B]   = value_of("b_c1_ff");
        c2[SET_B]   = value_of("b_c2_ff");
        c3[SET_B]   = value_of("b_c3_ff");
        cp          = value_of("cp_ff");
        gain_zero   = value_of("gain_zero");
        compression = gain_zero / value_of("gain_swing") - 1.0;
        swing       = value_of("swing_v");
        limit       = value_of("limit_v");
        offset      = 1.0e-3 * value_of("offset_mv");
        threshold   = 1.0e-3 * value_of("threshold_mv");
        slew[0]     = 1.0e-3 * value_of("slew_10b_v_per_us");
        tau[0]      = value_of("tau_10b_ns");
        phase[0]    = value_of("phase_10b_ns");
        slew[1]     = 1.0e-3 * value_of("slew_fast_v_per_us");
        tau[1]      = value_of("tau_fast_ns");
        phase[1]    = value_of("phase_fast_ns");
        noise       = 1.0e-6 * value_of("noise_uv");

        for (int set = SET_A; set <= SET_B; set++)
            if (c1[set] <= 0.0 || c2[set] <= 0.0 || c3[set] <= 0.0)
                $fatal(1, "anorad_model: capacitor values must be positive");
        if (cp < 0.0 || gain_zero <= 0.0 || compression <= -1.0 || swing <= 0.0 || limit < swing
            || noise < 0.0)
            $fatal(1, "anorad_model: cp_ff, gains, swing_v, limit_v or noise_uv out of range");
        for (int mode = 0; mode < 2; mode++)
            if (slew[mode] <= 0.0 || tau[mode] <= 0.0 || phase[mode] <= 0.0)
                $fatal(1, "anorad_model: slew, tau and phase must be positive");
    end

    // ------------------------------------------------------------------------
    // Stage equations
    // ------------------------------------------------------------------------
    // OTA gain falls with the square of the output, fitted to its value at
    // zero and at swing_v; past limit_v the output stops
    function automatic real closed_loop(input real ideal, input real beta);
        real gain, settled;
        gain    = gain_zero / (1.0 + compression * (ideal / swing) ** 2);
        settled = ideal / (1.0 + 1.0 / (gain * beta));
        if (settled > limit)  return limit;
        if (settled < -limit) return -limit;
        return settled;
    endfunction

    function automatic real residue(input int set, input real level, input logic bit_value);
        real sign, total, feedback;
        sign     = bit_value ? 1.0 : -1.0;
        total    = c1[set] + c2[set] + c3[set] + cp;
        feedback = c2[set] + c3[set];
        return closed_loop(((c1[set] + c2[set]) * level - sign * c1[set] * REFERENCE
                            + total * offset) / feedback, feedback / total);
    endfunction

    function automatic real transfer(input real level);
        real total, feedback;
        total    = c1[SET_A] + c2[SET_A] + c3[SET_A] + cp;
        feedback = c1[SET_A] + c2[SET_A] + c3[SET_A];
        return closed_loop(((c1[SET_A] + c2[SET_A]) * level + total * offset) / feedback,
                           feedback / total);
    endfunction

    // zero input: C1 on one reference pin and C2 on the other
    function automatic real zero_level();
        return (c1[SET_A] - c2[SET_A]) * REFERENCE / (c1[SET_A] + c2[SET_A]);
    endfunction

    // slew at the full rate until the single pole takes over
    function automatic real settle(input real previous, input real target, input logic fast);
        real step, size, rate, pole, time_left;
        int  mode;

        mode = fast ? 1 : 0;
        rate = slew[mode];
        pole = tau[mode];
        step = target - previous;
        size = step < 0.0 ? -step : step;
        if (size <= rate * pole)
            return target - step * $exp(-phase[mode] / pole);
        time_left = phase[mode] - (size - rate * pole) / rate;
        if (time_left <= 0.0)
            return previous + (step < 0.0 ? -rate : rate) * phase[mode];
        return target - (step < 0.0 ? -1.0 : 1.0) * rate * pole * $exp(-time_left / pole);
    endfunction

    function automatic real sample_noise();
        if (noise == 0.0) return 0.0;
        return noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // ------------------------------------------------------------------------
    // One clock
    // ------------------------------------------------------------------------
    // The comparator strobes on the output of the cycle that ends, the idle
    // set takes that output (or the input) and the new word is applied.
    function automatic logic cycle(input logic [6:0] next_word, input real input_v);
        real target;

        decision = next_word[FORCE_EN] ? next_word[FORCE_VAL] : output_v > threshold;

        if (applied[AMP])
            held[SET_B] = output_v + sample_noise();
        else if (applied[IN])
            held[SET_A] = input_v + sample_noise();
        else if (applied[ZERO])
            held[SET_A] = zero_level() + sample_noise();
        else
            held[SET_A] = output_v + sample_noise();
        applied = next_word;

        if (!applied[AMP])
            target = residue(SET_B, held[SET_B], decision);
        else if (applied[XFER])
            target = transfer(held[SET_A]);
        else
            target = residue(SET_A, held[SET_A], decision);
        output_v = settle(output_v, target, applied[FAST_MODE]);
        return decision;
    endfunction

    always @(posedge clk) void'(cycle(word, vin));

    // ------------------------------------------------------------------------
    // Fast path
    // ------------------------------------------------------------------------
    // One conversion frame with the controller's words, for long records.
    // Returns D1 to D12 from the most significant bit down; fast mode uses
    // the top nine.
    function automatic logic [11:0] convert(input real input_v, input logic fast);
        logic [11:0] decisions;
        logic [6:0]  frame_word;
        logic        latched;

        decisions = '0;
        for (int n = 0; n < 16; n++) begin
            frame_word            = '0;
            frame_word[AMP]       = n[0];
            frame_word[IN]        = n <= 1;
            frame_word[XFER]      = n == 1 || n == 2;
            frame_word[FAST_MODE] = fast;
            latched = cycle(frame_word, input_v);
            if (n >= 2 && n <= 13) decisions[13 - n] = latched;
        end
        return decisions;
    endfunction

    // ------------------------------------------------------------------------
    // True weights
    // ------------------------------------------------------------------------
    // Bit j is applied in cycle j + 1, by set A when j is even.
    function automatic int applying_set(input int j);
        return (j % 2 == 0) ? SET_A : SET_B;
    endfunction

    // small-signal gain and DAC step of the residue that applies bit j
    function automatic real stage_gain(input int j);
        real total, feedback;
        int  set;
        set      = applying_set(j);
        total    = c1[set] + c2[set] + c3[set] + cp;
        feedback = c2[set] + c3[set];
        return (c1[set] + c2[set]) / feedback / (1.0 + total / (gain_zero * feedback));
    endfunction

    function automatic real stage_step(input int j);
        real total, feedback;
        int  set;
        set      = applying_set(j);
        total    = c1[set] + c2[set] + c3[set] + cp;
        feedback = c2[set] + c3[set];
        return 2.0 * c1[set] * REFERENCE / feedback / (1.0 + total / (gain_zero * feedback));
    endfunction

    // W(k) in units of the nominal last 10-bit weight, as the bits from
    // first_fixed down see it with their nominal weights: bit k's step
    // carried to the residue that bit first_fixed is decided on, where that
    // unit is VR / 1.869^(12 - first_fixed). Bits 9 and 6 are the first
    // uncalibrated bits in 10-bit and fast mode.
    function automatic real true_weight(input int k, input int first_fixed);
        real weight;
        weight = stage_step(k);
        for (int j = k + 1; j < first_fixed; j++)
            weight = weight * stage_gain(j);
        for (int j = first_fixed; j <= k; j++)
            weight = weight / stage_gain(j);
        return weight * RADIX ** (12 - first_fixed) / REFERENCE;
    endfunction

endmodule

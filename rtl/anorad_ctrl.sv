// ----------------------------------------------------------------------------
// anorad_ctrl.sv    Conversion sequencer, weight calibration and code sum
// ----------------------------------------------------------------------------

module anorad_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fast,
    input  logic        cal,
    input  logic        d,
    output logic [6:0]  word,
    output logic [9:0]  code,
    output logic        eoc
);

    `include "anorad_weights.svh"

    // ------------------------------------------------------------------------
    // Control word layout
    // ------------------------------------------------------------------------
    localparam int AMP = 0, IN = 1, ZERO = 2, XFER = 3, FORCE_EN = 4, FORCE_VAL = 5,
                   FAST_MODE = 6;

    typedef struct packed {
        logic       calibrate;
        logic [3:0] bit_index;
        logic       forced;
        logic       fast_mode;
    } frame_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset = !reset_sync[1];

    // ------------------------------------------------------------------------
    // Word for one cycle of a frame
    // ------------------------------------------------------------------------
    // Set A amplifies in odd cycles and set B in even ones, every frame.
    // The phases block holds only AMP; IN, ZERO and XFER stay up for two
    // words so that they cover the whole phase they select, and the force
    // bits are taken by the comparator's latch at the strobe.
    function automatic logic [6:0] cycle_word(input logic [3:0] n, input frame_t frame);
        logic [6:0] w;
        logic [3:0] apply;

        w            = '0;
        apply        = frame.bit_index[0] ? 4'd2 : 4'd1;
        w[AMP]       = n[0];
        w[FAST_MODE] = frame.fast_mode;

        if (n <= 4'd1) begin
            w[IN]   = !frame.calibrate;
            w[ZERO] = frame.calibrate;
        end
        if ((n == 4'd1 || n == 4'd2) && !(frame.calibrate && apply == 4'd1))
            w[XFER] = 1'b1;
        if (frame.calibrate && n == apply) begin
            w[FORCE_EN]  = 1'b1;
            w[FORCE_VAL] = frame.forced;
        end
        return w;
    endfunction

    // set B amplifies and set A samples the output while the reset is held
    localparam logic [6:0] RESET_WORD = 7'd0;

    // pairs averaged for each calibrated bit; the top bits carry the most noise
    function automatic logic [7:0] pairs_for(input logic [3:0] bit_index);
        case (bit_index)
            4'd1:    return 8'd128;
            4'd2:    return 8'd64;
            4'd3:    return 8'd32;
            default: return 8'd16;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer state
    // ------------------------------------------------------------------------
    logic [3:0]  count;
    frame_t      current, upcoming;
    logic        cal_seen, cal_request, calibrating, started;
    logic [7:0]  pair_count;
    logic [15:0] weight [1:12];
    logic [19:0] sum_x;
    logic [23:0] sum_back;
    logic signed [31:0] accumulator;
    logic [23:0] last_back_sum;

    // decision of the output produced in cycle count - 1
    logic [3:0]  output_cycle;
    logic [3:0]  apply_cycle;
    logic [4:0]  back_bit;
    logic [23:0] back_weight;

    assign output_cycle = count - 4'd1;
    assign apply_cycle  = current.bit_index[0] ? 4'd2 : 4'd1;
    assign back_bit     = 5'(current.bit_index) + 5'd1 + 5'(output_cycle) - 5'(apply_cycle);

    always_comb begin
        back_weight = '0;
        if (back_bit <= 5'd12)
            back_weight = {4'd0, weight[back_bit[3:0]], 4'd0};
        else if (back_bit <= 5'd26)
            back_weight = {8'd0, extended_weight(back_bit)};
    end

    // next frame, chosen while cycle 14 ends
    frame_t next_frame;
    logic   cal_done_next;

    always_comb begin
        next_frame    = '0;
        cal_done_next = 1'b0;
        if (calibrating) begin
            next_frame = current;
            next_frame.forced = !current.forced;
            if (current.forced && pair_count + 8'd1 == pairs_for(current.bit_index)) begin
                next_frame.bit_index = current.bit_index - 4'd1;
                if (current.bit_index == 4'd1) begin
                    next_frame    = '0;
                    next_frame.fast_mode = fast;
                    cal_done_next = 1'b1;
                end
            end
        end else if (cal_request) begin
            next_frame.calibrate = 1'b1;
            next_frame.bit_index = fast ? 4'd5 : 4'd8;
            next_frame.forced    = 1'b0;
            next_frame.fast_mode = fast;
        end else begin
            next_frame.fast_mode = fast;
        end
    end

    // ------------------------------------------------------------------------
    // Code from the weight sum
    // ------------------------------------------------------------------------
    logic signed [21:0] centred;
    logic signed [42:0] scaled;
    logic signed [21:0] rounded;
    logic [9:0]         code_value;

    always_comb begin
        if (current.fast_mode) begin
            centred = $signed({1'b0, sum_x, 1'b0}) - $signed({2'b00, NOMINAL_SUM_8B});
            scaled  = centred * $signed({1'b0, GAIN_8B});
        end else begin
            centred = $signed({1'b0, sum_x, 1'b0}) - $signed({2'b00, NOMINAL_SUM_10B});
            scaled  = centred * $signed({1'b0, GAIN_10B});
        end
        rounded = 22'((scaled + (43'sd1 <<< (K_FRACTION + 4))) >>> (K_FRACTION + 5));
        if (current.fast_mode) begin
            if (rounded < -22'sd128)      code_value = 10'd0;
            else if (rounded > 22'sd127)  code_value = {8'd255, 2'b00};
            else                          code_value = {8'(rounded + 22'sd128), 2'b00};
        end else begin
            if (rounded < -22'sd512)      code_value = 10'd0;
            else if (rounded > 22'sd511)  code_value = 10'd1023;
            else                          code_value = 10'(rounded + 22'sd512);
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // ------------------------------------------------------------------------
    // Word to the phases block, moved half a clock away from the edges that
    // change it, so the phases block can take it with latches.
    // ------------------------------------------------------------------------
    logic [6:0]  next_word;
    logic        d_sample;

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            word     <= RESET_WORD;
            d_sample <= 1'b0;
        end else begin
            word     <= next_word;
            d_sample <= d;
        end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            count         <= 4'd13;
            current       <= '0;
            upcoming      <= '0;
            next_word     <= RESET_WORD;
            code          <= 10'd0;
            eoc           <= 1'b0;
            cal_seen      <= 1'b0;
            started       <= 1'b0;
            cal_request   <= 1'b0;
            calibrating   <= 1'b0;
            pair_count    <= 8'd0;
            sum_x         <= '0;
            sum_back      <= '0;
            accumulator   <= '0;
            last_back_sum <= '0;
            for (int k = 1; k <= 12; k++) weight[k] <= nominal_weight(5'(k));
        end else begin
            count    <= count + 4'd1;
            cal_seen <= cal;
            eoc      <= 1'b0;
            if (cal && !cal_seen) cal_request <= 1'b1;

            // control word two cycles ahead
            if (count == 4'd14) begin
                upcoming  <= next_frame;
                next_word <= cycle_word(4'd0, next_frame);
            end else if (count == 4'd15) begin
                next_word <= cycle_word(4'd1, upcoming);
            end else begin
                next_word <= cycle_word(count + 4'd2, current);
            end

            // decisions
            if (!current.calibrate) begin
                if (count == 4'd1)
                    sum_x <= '0;
                else if (count >= 4'd2 && output_cycle <= (current.fast_mode ? 4'd9 : 4'd12) && d_sample)
                    sum_x <= sum_x + {4'd0, weight[output_cycle]};
                if (count == 4'd14 && started) begin
                    code <= code_value;
                    eoc  <= 1'b1;
                end
            end else begin
                if (count == 4'd1)
                    sum_back <= '0;
                else if (count >= 4'd2 && output_cycle >= apply_cycle && d_sample)
                    sum_back <= sum_back + back_weight;
            end

            // frame boundary
            if (count == 4'd14 && next_frame.calibrate && !calibrating) begin
                calibrating <= 1'b1;
                cal_request <= 1'b0;
                pair_count  <= 8'd0;
                accumulator <= '0;
            end
            if (count == 4'd15) begin
                current <= upcoming;
                started <= 1'b1;
                if (current.calibrate) begin
                    logic [23:0] frame_sum;
                    logic signed [31:0] total;
                    frame_sum = sum_back + ((output_cycle >= apply_cycle && d_sample) ? back_weight : 24'd0);
                    last_back_sum <= frame_sum;
                    total = current.forced ? accumulator - $signed({8'd0, frame_sum})
                                           : accumulator + $signed({8'd0, frame_sum});
                    accumulator <= total;
                    if (current.forced) begin
                        if (pair_count + 8'd1 == pairs_for(current.bit_index)) begin
                            weight[current.bit_index] <= average(total, pairs_for(current.bit_index));
                            pair_count  <= 8'd0;
                            accumulator <= '0;
                            if (current.bit_index == 4'd1) calibrating <= 1'b0;
                        end else begin
                            pair_count <= pair_count + 8'd1;
                        end
                    end
                end
            end
        end
    end

    // mean of S0 - S1 over the pairs, rounded from 1/256 to 1/16
    function automatic logic [15:0] average(input logic signed [31:0] total, input logic [7:0] pairs);
        logic signed [31:0] scaled_total;
        int shift;
        shift = 4;
        for (int p = 1; p < 8; p++) if (pairs == 8'(1 << p)) shift = 4 + p;
        scaled_total = (total + (32'sd1 <<< (shift - 1))) >>> shift;
        if (scaled_total < 0)           return 16'd0;
        else if (scaled_total > 65535)  return 16'hffff;
        else                            return 16'(scaled_total);
    endfunction

endmodule

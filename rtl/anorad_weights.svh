// ----------------------------------------------------------------------------
// anorad_weights.svh    Generated weight table and code constants
// ----------------------------------------------------------------------------
// Written by scripts/gen_weights.tcl from radix 1.869; regenerate with make weights.

localparam int WEIGHT_BITS = 16;
localparam int K_FRACTION  = 16;

// nominal weights, 4 fractional bits
function automatic logic [15:0] nominal_weight(input logic [4:0] k);
    case (k)
        5'd1 :   return 16'd15553; // 972.0625
        5'd2 :   return 16'd8322;  // 520.1250
        5'd3 :   return 16'd4452;  // 278.2500
        5'd4 :   return 16'd2382;  // 148.8750
        5'd5 :   return 16'd1275;  // 79.6875
        5'd6 :   return 16'd682;   // 42.6250
        5'd7 :   return 16'd365;   // 22.8125
        5'd8 :   return 16'd195;   // 12.1875
        5'd9 :   return 16'd104;   // 6.5000
        5'd10:   return 16'd56;    // 3.5000
        5'd11:   return 16'd30;    // 1.8750
        5'd12:   return 16'd16;    // 1.0000
        default: return 16'd0;
    endcase
endfunction

// calibration back end past bit 12, 8 fractional bits
function automatic logic [15:0] extended_weight(input logic [4:0] j);
    case (j)
        5'd13:   return 16'd137;
        5'd14:   return 16'd73;
        5'd15:   return 16'd39;
        5'd16:   return 16'd21;
        5'd17:   return 16'd11;
        5'd18:   return 16'd6;
        5'd19:   return 16'd3;
        5'd20:   return 16'd2;
        5'd21:   return 16'd1;
        5'd22:   return 16'd0;
        5'd23:   return 16'd0;
        5'd24:   return 16'd0;
        5'd25:   return 16'd0;
        5'd26:   return 16'd0;
        default: return 16'd0;
    endcase
endfunction

// code = round(K (2 X - S) / 32) + 2^(N-1), X and S in sixteenths, K in 2^-16
localparam logic [19:0] NOMINAL_SUM_10B = 20'd33432;   // X0 = 1044.75000
localparam logic [19:0] NOMINAL_SUM_8B  = 20'd33330;   // X0 = 1041.56250
localparam logic [19:0] GAIN_10B        = 20'd35726;   // K = 0.545140
localparam logic [19:0] GAIN_8B         = 20'd8932;    // K = 0.136285

// ----------------------------------------------------------------------------
// model_code.svh    Code from decisions and weights, as the controller forms it
// ----------------------------------------------------------------------------

// decisions D1 to D12 at bits 11 down to 0, weights in sixteenths
function automatic int code_of(input logic [11:0] decisions, input logic [12:1][15:0] weight);
    longint sum, centred, scaled, rounded;
    sum = 0;
    for (int k = 1; k <= 12; k++)
        if (decisions[12 - k]) sum += weight[k];
    centred = 2 * sum - longint'(NOMINAL_SUM_10B);
    scaled  = centred * longint'(GAIN_10B);
    rounded = (scaled + (64'sd1 <<< (K_FRACTION + 4))) >>> (K_FRACTION + 5);
    if (rounded < -512) return 0;
    if (rounded > 511)  return 1023;
    return int'(rounded) + 512;
endfunction

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gen_weights.tcl    Nominal weights and code constants for the controller
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval weights {
    variable radix        1.869
    variable transfer     [expr {2.0 / 2.07}]
    variable bits         12
    variable fast_bits    9
    variable extra_bits   14
    variable k_fraction   16
}

# W(k) in sixteenths of the nominal last 10-bit weight
proc weights::nominal {k} {
    variable radix
    variable bits
    return [expr {entier(round(16.0 * pow($radix, $bits - $k)))}]
}

# decisions past bit 12, in 1/256 units
proc weights::extended {j} {
    variable radix
    variable bits
    return [expr {entier(round(256.0 * pow($radix, $bits - $j)))}]
}

# sum of a mode's nominal weights, in sixteenths; X0 is half of it
proc weights::nominal_sum {count} {
    set sum 0
    for {set k 1} {$k <= $count} {incr k} {
        incr sum [nominal $k]
    }
    return $sum
}

# K with k_fraction fractional bits
proc weights::gain {code_half} {
    variable radix
    variable transfer
    variable k_fraction
    set k [expr {$code_half / ($transfer * pow($radix, 11))}]
    return [list $k [expr {entier(round($k * (1 << $k_fraction)))}]]
}

proc weights::header {} {
    variable bits
    variable fast_bits
    variable extra_bits
    variable k_fraction
    variable radix

    set lines {}
    lappend lines "// ----------------------------------------------------------------------------"
    lappend lines "// anorad_weights.svh    Generated weight table and code constants"
    lappend lines "// ----------------------------------------------------------------------------"
    lappend lines "// Written by scripts/gen_weights.tcl from radix $radix; regenerate with make weights."
    lappend lines ""
    lappend lines "localparam int WEIGHT_BITS = 16;"
    lappend lines "localparam int K_FRACTION  = $k_fraction;"
    lappend lines ""
    lappend lines "// nominal weights, 4 fractional bits"
    lappend lines "function automatic logic \[15:0\] nominal_weight(input logic \[4:0\] k);"
    lappend lines "    case (k)"
    for {set k 1} {$k <= $bits} {incr k} {
        lappend lines [format "        5'd%-2d:   return 16'd%-6s // %.4f" $k "[nominal $k];" [expr {[nominal $k] / 16.0}]]
    }
    lappend lines "        default: return 16'd0;"
    lappend lines "    endcase"
    lappend lines "endfunction"
    lappend lines ""
    lappend lines "// calibration back end past bit $bits, 8 fractional bits"
    set last [expr {$bits + $extra_bits}]
    lappend lines "function automatic logic \[15:0\] extended_weight(input logic \[4:0\] j);"
    lappend lines "    case (j)"
    for {set j [expr {$bits + 1}]} {$j <= $last} {incr j} {
        lappend lines [format "        5'd%-2d:   return 16'd%s" $j "[extended $j];"]
    }
    lappend lines "        default: return 16'd0;"
    lappend lines "    endcase"
    lappend lines "endfunction"
    lappend lines ""
    lassign [gain 512.0] k10 k10_fixed
    lassign [gain 128.0] k8 k8_fixed
    lappend lines "// code = round(K (2 X - S) / 32) + 2^(N-1), X and S in sixteenths, K in 2^-$k_fraction"
    lappend lines [format "localparam logic \[19:0\] NOMINAL_SUM_10B = 20'd%-8s // X0 = %.5f" "[nominal_sum $bits];" [expr {[nominal_sum $bits] / 32.0}]]
    lappend lines [format "localparam logic \[19:0\] NOMINAL_SUM_8B  = 20'd%-8s // X0 = %.5f" "[nominal_sum $fast_bits];" [expr {[nominal_sum $fast_bits] / 32.0}]]
    lappend lines [format "localparam logic \[19:0\] GAIN_10B        = 20'd%-8s // K = %.6f" "$k10_fixed;" $k10]
    lappend lines [format "localparam logic \[19:0\] GAIN_8B         = 20'd%-8s // K = %.6f" "$k8_fixed;" $k8]
    return [join $lines \n]\n
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: gen_weights.tcl OUTPUT.svh"
        exit 2
    }
    set handle [open [lindex $argv 0] w]
    puts -nonewline $handle [weights::header]
    close $handle
}

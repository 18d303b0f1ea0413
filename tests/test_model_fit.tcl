# ----------------------------------------------------------------------------
# test_model_fit.tcl    Model parameters from characterisation runs
# ----------------------------------------------------------------------------

source [file join $::root scripts model_fit.tcl]

# least squares: an exact line, and a plane with the sign term
check_equal fit_line {
    lmap value [model_fit::least_squares {{0 1 -3} {1 1 -1} {2 1 1} {5 1 7}}] {format %.6f $value}
} {2.000000 -3.000000}
check_equal fit_plane {
    set rows {}
    foreach held {0.5 -0.5 0.01 -0.01 0.3} sign {1 -1 -1 1 1} {
        lappend rows [list $held $sign 1.0 [expr {1.9 * $held - 0.55 * $sign + 0.002}]]
    }
    lmap value [model_fit::least_squares $rows] {format %.6f $value}
} {1.900000 -0.550000 0.002000}
check_error fit_singular {model_fit::least_squares {{1 1 2} {2 2 4} {3 3 6}}}
check_error fit_too_few   {model_fit::least_squares {{1 1 2}}}

# capacitors: C1 = C2 = 43 units and C3 = 3 give slope 86/46 and a sign
# term of -0.6 * 43/46; a swapped sign has no positive C1
check_equal fit_capacitors {
    set feedback [expr {46 * 9.2}]
    set slope [expr {86.0 / 46}]
    set sign [expr {-0.6 * 43 / 46}]
    set constant [expr {0.001 * 89 / 46}]
    lmap value [model_fit::capacitors [list $slope $sign $constant]] {format %.4f $value}
} {395.6000 395.6000 27.6000 0.0010}
check_error fit_capacitors_sign {model_fit::capacitors [list [expr {86.0 / 46}] 0.56 0.0]}

# interpolation, and times outside the trace
set trace {}
for {set k 0} {$k <= 200} {incr k} {
    lappend trace [list [expr {$k * 1e-9}] [expr {2.0 * $k * 1e-3}]]
}
check_near  fit_at_middle {model_fit::at $trace 50.5e-9} 0.101 1e-9
check_error fit_at_outside {model_fit::at $trace 300e-9}

# noise: both runs, their operating points, and the referred sum
set good_noise {
noise_op phase 0 out_cm 0.0004 out_diff -1e-7 sum_cm 0.03
noise_residue_uv 200.0
noise_op phase 1 out_cm 0.0004 out_diff -1e-7 sum_cm 0.03
noise_sampled_uv 90.0
}
check_near fit_noise {lindex [model_fit::noise $good_noise] 2} \
    [expr {sqrt(90.0 ** 2 + (200.0 / 1.869) ** 2)}] 1e-6
check_error fit_noise_missing {model_fit::noise [string map {noise_sampled_uv nothing} $good_noise]}
check_error fit_noise_off_point {model_fit::noise [string map {"out_cm 0.0004 out_diff -1e-7 sum_cm 0.03\nnoise_sampled" "out_cm 0.2 out_diff -1e-7 sum_cm 0.03\nnoise_sampled"} $good_noise]}
check_error fit_noise_one_point {model_fit::noise [regsub {noise_op phase 1[^\n]*\n} $good_noise ""]}

# a trace file with a garbled line fails
set work [file join $::root build tests model_fit]
file mkdir $work
set handle [open [file join $work garbled.dat] w]
puts $handle "time diff"
for {set k 0} {$k < 150} {incr k} {
    puts $handle "[expr {$k * 1e-9}] 0.1"
}
puts $handle "1.5e-7 abc"
close $handle
check_error fit_trace_garbled {model_fit::read_trace [file join $work garbled.dat]}

# a mismatch sample's offset leaves tens of mV across the outputs, which
# is kept; a railed output is not
check_near fit_noise_offset_kept {
    lindex [model_fit::noise [string map {"out_diff -1e-7" "out_diff 0.024"} $good_noise]] 0
} 90.0 1e-9
check_error fit_noise_railed {model_fit::noise [string map {"out_diff -1e-7" "out_diff 0.9"} $good_noise]}

# ----------------------------------------------------------------------------
# Convert bench: the fit to the bit-cycle trace and its residue jumps
# ----------------------------------------------------------------------------
source [file join $::root scripts convert_bench.tcl]

# a trace of residues that follow V' = 1.869 V - 0.5607 s + 0.001, with one
# cycle moved by 0.4 V after it settled
proc trace_case {jump} {
    set lines {}
    foreach vin {-0.5 -0.3 -0.1 0.05 0.2 0.4 0.55} {
        set v [expr {0.966 * $vin}]
        for {set k 1} {$k <= 12} {incr k} {
            set d [expr {$v > 0}]
            lappend lines [format "trace bits 10 vin %+.4f bit %-4d t 1.0 us residue %+8.2f mV d %d" \
                               $vin $k [expr {$v * 1e3}] $d]
            set v [expr {1.869 * $v - 0.5607 * ($d ? 1 : -1) + 0.001}]
            if {$jump && $vin == 0.2 && $k == 5} {
                set v [expr {$v + 0.4}]
            }
        }
    }
    return [join $lines \n]
}
check_equal convert_fit_clean {
    lassign [convert_bench::trace_rows [trace_case 0]] rows_a rows_b
    lassign [convert_bench::set_fit $rows_b B] fit jumps
    list [lmap value $fit {format %.4f $value}] [llength $jumps]
} {{1.8690 -0.5607 0.0010} 0}
check_equal convert_fit_jump {
    lassign [convert_bench::trace_rows [trace_case 1]] rows_a rows_b
    lassign [convert_bench::set_fit $rows_b B] fit jumps
    list [lmap value $fit {format %.4f $value}] [lindex [regexp -inline {vin \+0.2000 bit 5} [lindex $jumps 0]] 0]
} {{1.8690 -0.5607 0.0010} {vin +0.2000 bit 5}}
check_error convert_fit_no_trace {convert_bench::trace_rows "convert_code bits 10 vin +0.1 code 600 ideal 600 error 0"}

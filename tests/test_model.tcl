# ----------------------------------------------------------------------------
# test_model.tcl    Stage model: parameter file, true weights, fast path
# ----------------------------------------------------------------------------

source [file join $::root scripts model_params.tcl]

set work  [file join $::root build tests model]
set image [file join $work model.vvp]
file mkdir $work
if {[catch {
    exec iverilog -g2012 -I [file join $::root rtl] -o $image \
        [file join $::root rtl anorad_ctrl.sv] \
        [file join $::root model anorad_model.sv] \
        [file join $::root tests logic model_tb.sv] 2>@1
} message]} {
    record model_compiles 0 $message
}

proc model_output {params args} {
    set path [model_params::write [file join $::work [incr ::model_case].params] $params]
    return [exec vvp -n $::image +model_params=$path {*}$args 2>@1]
}

# the run must stop on the model's own message
proc model_refuses {path pattern args} {
    if {![catch {exec vvp -n $::image {*}$args 2>@1} output]} {
        return "ran to the end"
    }
    return [string match "*anorad_model: $pattern*" $output]
}

proc weight_of {output k column} {
    set line [lindex [regexp -line -inline "^true_weight $k (\\S+) (\\S+)$" $output] 0]
    if {$line eq ""} { error "no true_weight line for bit $k" }
    return [lindex $line [expr {$column + 2}]]
}

set ::model_case 0
set radix 1.869

# ----------------------------------------------------------------------------
# True weights
# ----------------------------------------------------------------------------
# Set A with 3 units of C3 and set B with 4, no parasitic and a vast gain:
# G = 86/46 for A and 86/47 for B, and each DAC step is G VR. Bit j is
# applied by set A when j is even.
set ideal [model_params::nominal]
dict set ideal b_c3_ff    [expr {4 * 9.2}]
dict set ideal cp_ff      0.0
dict set ideal gain_zero  1e12
dict set ideal gain_swing 1e12
set output ""
catch {set output [model_output $ideal +model_seed=1 +weights]} output
set gain_a [expr {86.0 / 46.0}]
set gain_b [expr {86.0 / 47.0}]
check_near model_weight_8 {weight_of $output 8 0} [expr {$gain_a * $radix**3}] 1e-6
check_near model_weight_7 {weight_of $output 7 0} [expr {$gain_b * $gain_a * $radix**3}] 1e-6
check_near model_weight_1 {weight_of $output 1 0} \
    [expr {$gain_b**4 * $gain_a**4 * $radix**3}] 1e-4
check_near model_weight_9 {weight_of $output 9 0} [expr {$radix**3}] 1e-6
check_near model_weight_12_last {weight_of $output 12 1} [expr {$gain_a / $radix}] 1e-6

# OTA gain of 500 with 250 fF at the summing node: 1/(A beta) is
# 1068.8 / (500 x 423.2) = 0.0050510 on a matched set
set finite [model_params::nominal]
dict set finite gain_zero  500.0
dict set finite gain_swing 500.0
catch {set output [model_output $finite +model_seed=1 +weights]} output
check_near model_weight_8_finite_gain {weight_of $output 8 0} \
    [expr {791.2 / 423.2 / 1.0050510 * $radix**3}] 1e-4

# ----------------------------------------------------------------------------
# Fast path against the clocked model, noise off
# ----------------------------------------------------------------------------
set quiet [model_params::nominal]
dict set quiet noise_uv 0.0
catch {set output [model_output $quiet +model_seed=1]} output
check_equal model_fast_path_matches {regexp -inline {compare frames = \d+ mismatches = \d+} $output} \
    [list "compare frames = 78 mismatches = 0"]

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
set good [file join $work good.params]
set handle [open $good w]
puts $handle "# typical stage\n"
puts -nonewline $handle [model_params::text [model_params::nominal]]
puts $handle "   \n# end"
close $handle
check_equal model_file_comments_skipped {
    llength [regexp -all -line -inline {^true_weight} [exec vvp -n $image +model_params=$good +model_seed=1 +weights 2>@1]]
} 12

proc broken_file {name lines} {
    set path [file join $::work $name.params]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

set lines [split [string trim [model_params::text [model_params::nominal]]] \n]
set missing [broken_file missing [lrange $lines 0 end-1]]
check_equal model_file_missing_name {model_refuses $missing "*has no noise_uv" +model_params=$missing +model_seed=1} 1
set unknown [broken_file unknown [concat $lines [list "gain_typical 2000"]]]
check_equal model_file_unknown_name {model_refuses $unknown "*unknown name gain_typical" +model_params=$unknown +model_seed=1} 1
set garbled [broken_file garbled [lreplace $lines 7 7 "gain_zero 2e3x"]]
check_equal model_file_garbled_value {model_refuses $garbled "*line 8 is not 'name value'" +model_params=$garbled +model_seed=1} 1
set extra [broken_file extra [lreplace $lines 7 7 "gain_zero 2000 1000"]]
check_equal model_file_extra_word {model_refuses $extra "*line 8 is not 'name value'" +model_params=$extra +model_seed=1} 1
set twice [broken_file twice [concat $lines [list "cp_ff 250"]]]
check_equal model_file_repeated_name {model_refuses $twice "*repeats cp_ff" +model_params=$twice +model_seed=1} 1
check_equal model_file_absent {model_refuses "" "cannot open*" +model_params=[file join $work absent.params] +model_seed=1} 1
check_equal model_no_params_plusarg {model_refuses "" "no +model_params*" +model_seed=1} 1
check_equal model_no_seed_plusarg {model_refuses "" "no +model_seed*" +model_params=$good} 1

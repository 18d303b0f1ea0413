# ----------------------------------------------------------------------------
# test_logic_bench.tcl    Logic bench summaries and model parameter files
# ----------------------------------------------------------------------------

source [file join $::root scripts logic_bench.tcl]

# ----------------------------------------------------------------------------
# Bench summary
# ----------------------------------------------------------------------------
set bench_text [join {
    "check reset_weights pass"
    "note: calibration_10b worst W(4) 0.0420, scale 0.998528"
    "check calibration_10b_weights FAIL W(5) off by 0.3 after scale 1.0"
    "check calibration_10b_scale pass"
    "summary conversions = 91 checks = 3 failures = 1"
} \n]
check_equal bench_failures_counted {logic_bench::bench_failures $bench_text} 1
check_equal bench_failures_none {
    logic_bench::bench_failures "check a pass\ncheck b pass\nsummary conversions = 4 checks = 2 failures = 0"
} 0
check_error bench_summary_missing {logic_bench::bench_failures "check a pass"}
check_error bench_summary_garbled {
    logic_bench::bench_failures "check a pass\nsummary conversions = 4 checks = 1 failures = x"
}
check_error bench_summary_twice {
    logic_bench::bench_failures "check a pass\nsummary conversions = 4 checks = 1 failures = 0\nsummary conversions = 4 checks = 1 failures = 0"
}
check_error bench_summary_disagrees {
    logic_bench::bench_failures "check a pass\ncheck b FAIL x\nsummary conversions = 4 checks = 2 failures = 0"
}
check_error bench_summary_no_conversion {
    logic_bench::bench_failures "check a pass\nsummary conversions = 0 checks = 1 failures = 0"
}
check_error bench_timeout_line {
    logic_bench::bench_failures "check a pass\nsummary timeout at 60000000000"
}

# ----------------------------------------------------------------------------
# Reset summary
# ----------------------------------------------------------------------------
check_equal reset_unknown_counted {logic_bench::reset_unknown "note: x\nreset samples = 1909 unknown = 47 eocs = 15"} 47
check_error reset_summary_missing {logic_bench::reset_unknown "note: x"}
check_error reset_summary_garbled {logic_bench::reset_unknown "reset samples = 1909 unknown = many eocs = 15"}
check_error reset_summary_empty_run {logic_bench::reset_unknown "reset samples = 0 unknown = 0 eocs = 0"}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
set nominal [model_params::nominal]
set text [model_params::text $nominal]
check_equal params_line_count {llength [split [string trim $text] \n]} 20
check_equal params_first_line {lindex [split $text \n] 0} [format "%-20s %s" a_c1_ff 395.6]
check_equal params_c3 {dict get $nominal b_c3_ff} [expr {3 * 9.2}]
check_error params_unknown_name {model_params::text [dict merge $nominal {gain_typical 2000}]}
check_error params_missing_name {model_params::text [dict remove $nominal noise_uv]}
check_error params_not_a_number {model_params::text [dict replace $nominal cp_ff 250f]}

# Park-Miller from state 1 gives 16807 and then 282475249
set state 1
check_near params_uniform_first  {model_params::uniform state} [expr {16807.0 / 2147483647}] 1e-15
check_near params_uniform_second {model_params::uniform state} [expr {282475249.0 / 2147483647}] 1e-15

set state 7
set sum 0.0
set squares 0.0
for {set i 0} {$i < 4000} {incr i} {
    set value [model_params::gaussian state]
    set sum [expr {$sum + $value}]
    set squares [expr {$squares + $value * $value}]
}
check_near params_gaussian_mean  {expr {$sum / 4000}} 0.0 0.06
check_near params_gaussian_sigma {expr {sqrt($squares / 4000)}} 1.0 0.05

check_near params_mismatch_zero_sigma {
    dict get [model_params::mismatch $nominal 5 0.0] b_c1_ff
} [dict get $nominal b_c1_ff] 1e-9
check_equal params_mismatch_repeats {
    expr {[model_params::mismatch $nominal 5 0.01] eq [model_params::mismatch $nominal 5 0.01]}
} 1
check_equal params_mismatch_seeds_differ {
    expr {[dict get [model_params::mismatch $nominal 5 0.01] a_c1_ff]
          != [dict get [model_params::mismatch $nominal 6 0.01] a_c1_ff]}
} 1

# 43 units of 1 % each: C1 sigma 9.2 x 0.01 x sqrt(43) = 0.603 fF
set sum 0.0
set squares 0.0
for {set seed 1} {$seed <= 300} {incr seed} {
    set value [expr {[dict get [model_params::mismatch $nominal $seed 0.01] a_c1_ff] - 395.6}]
    set sum [expr {$sum + $value}]
    set squares [expr {$squares + $value * $value}]
}
check_near params_mismatch_sigma {expr {sqrt($squares / 300 - ($sum / 300)**2)}} 0.603 0.08
check_error params_mismatch_bad_seed  {model_params::mismatch $nominal 0 0.01}
check_error params_mismatch_bad_sigma {model_params::mismatch $nominal 3 one}

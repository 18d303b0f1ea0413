# ----------------------------------------------------------------------------
# test_density.tcl    DNL and INL of synthetic ramp histograms
# ----------------------------------------------------------------------------

source [file join $::root scripts density.tcl]

set density_cases [file join $::root tests cases density]
set density_scratch [file join $::root build tests density]
file mkdir $density_scratch

# Transition levels in LSB of an ideal converter, T(k) = k for k = 1 to
# 2^bits - 1, with the code widths given as {code width} pairs changed and
# the transitions above each one moved to suit
proc density_transitions {bits {widths {}}} {
    set top [expr {(1 << $bits) - 1}]
    set change [dict create {*}$widths]
    set transitions {}
    set level 1.0
    for {set code 1} {$code < $top} {incr code} {
        lappend transitions $level
        set level [expr {$level + ([dict exists $change $code] ? [dict get $change $code] : 1.0)}]
    }
    lappend transitions $level
    return $transitions
}

# Hits of each code for a ramp from start to stop in steps of step LSB,
# counted exactly from the transitions instead of sample by sample
proc density_ramp_hits {transitions start stop step} {
    set edges [concat [list $start] $transitions [list $stop]]
    set hits {}
    set previous 0
    foreach upper [lrange $edges 1 end] {
        set reached [expr {int(ceil(($upper - $start) / $step))}]
        lappend hits [expr {$reached - $previous}]
        set previous $reached
    }
    return $hits
}

proc density_codes {hits} {
    set codes {}
    set code 0
    foreach count $hits {
        lappend codes {*}[lrepeat $count $code]
        incr code
    }
    return $codes
}

proc density_write {hits path} {
    set handle [open $path w]
    puts $handle [join [density_codes $hits] \n]
    close $handle
    return $path
}

proc density_figures {widths {bits 10}} {
    set hits [density_ramp_hits [density_transitions $bits $widths] -1.0 [expr {(1 << $bits) + 1.0}] [expr {1.0 / 2048}]]
    return [density::analyse $hits]
}

proc density_line {report name} {
    if {![regexp -line "^$name = (\\S+)\$" $report -> value]} {
        error "no $name in the report"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Records of a million codes read from a file
# ----------------------------------------------------------------------------

# ideal ramp of 1,100.7 hits per LSB, so each code holds 1,100 or 1,101
set ideal_path [density_write [density_ramp_hits [density_transitions 10] -1.0 1025.0 [expr {1.0 / 1100.7}]] \
                    [file join $density_scratch ramp_ideal.txt]]
set ideal_started [clock milliseconds]
set ideal [density::measure $ideal_path]
set ideal_time [expr {[clock milliseconds] - $ideal_started}]
check_near  density_ideal_dnl     {density_line $ideal dnl_lsb} 0.0 0.002
check_near  density_ideal_inl     {density_line $ideal inl_lsb} 0.0 0.002
check_near  density_ideal_mean    {density_line $ideal hits_mean} 1100.7 0.1
check_equal density_ideal_counted {density_line $ideal codes_counted} 1022
check_equal density_ideal_missing {density_line $ideal missing_codes} 0
check_equal density_ideal_time    {expr {$ideal_time < 3000}} 1

# Code 300 widened by half an LSB, everything above it moved up: the mean
# is 1022.5/1022 LSB, so DNL(300) = 1.5 / 1.000489 - 1 = +0.4993, every
# other code reads -0.000489, and INL peaks at the lower transition of
# code 301 with 0.4993 - 299 x 0.000489 = +0.3531
set wide_path [density_write [density_ramp_hits [density_transitions 10 {300 1.5}] -1.0 1025.5 [expr {1.0 / 1024}]] \
                   [file join $density_scratch ramp_wide_300.txt]]
set wide [density::measure $wide_path]
check_near  density_wide_dnl    {density_line $wide dnl_lsb} 0.4993 0.001
check_near  density_wide_signed {density_line $wide dnl_signed_lsb} 0.4993 0.001
check_equal density_wide_code   {density_line $wide dnl_code} 300
check_near  density_wide_inl    {density_line $wide inl_signed_lsb} 0.3531 0.001
check_equal density_wide_inl_code {density_line $wide inl_code} 301

# ----------------------------------------------------------------------------
# Known answers on histograms
# ----------------------------------------------------------------------------

# code 700 narrowed by 0.4 LSB: 0.6 / (1021.6 / 1022) - 1 = -0.3998
set narrow [density_figures {700 0.6}]
check_near  density_narrow_signed {dict get $narrow dnl_worst} -0.3998 0.001
check_equal density_narrow_code   {dict get $narrow dnl_worst_code} 700

# Widths traded between neighbours keep the mean at 1,024 hits. The larger
# error is positive and lower in the first case, negative and higher in
# the second.
set positive [density_figures {100 1.5 101 0.75 102 0.75 600 0.625 601 1.375}]
check_near  density_positive_worst      {dict get $positive dnl_worst} 0.5 1e-9
check_equal density_positive_worst_code {dict get $positive dnl_worst_code} 100
check_near  density_positive_min        {dict get $positive dnl_low} -0.375 1e-9
check_equal density_positive_min_code   {dict get $positive dnl_low_code} 600
check_near  density_positive_inl        {dict get $positive inl_worst} 0.5 1e-9
check_equal density_positive_inl_code   {dict get $positive inl_worst_code} 101

set negative [density_figures {100 1.375 101 0.8125 102 0.8125 600 0.5 601 1.25 602 1.25}]
check_near  density_negative_worst      {dict get $negative dnl_worst} -0.5 1e-9
check_equal density_negative_worst_code {dict get $negative dnl_worst_code} 600
check_near  density_negative_max        {dict get $negative dnl_high} 0.375 1e-9
check_equal density_negative_max_code   {dict get $negative dnl_high_code} 100
check_near  density_negative_inl        {dict get $negative inl_worst} -0.5 1e-9
check_equal density_negative_inl_code   {dict get $negative inl_worst_code} 601

set report [density::report $negative]
check_equal density_report_magnitude {density_line $report dnl_lsb} 0.500
check_equal density_report_signed    {density_line $report dnl_signed_lsb} -0.500
check_equal density_report_inl       {density_line $report inl_signed_lsb} -0.500

# code 500 missing, its width given to 501 and 502
set missing [density_figures {500 0.0 501 1.5 502 1.5}]
check_equal density_missing_count {dict get $missing missing} 1
check_near  density_missing_worst {dict get $missing dnl_worst} -1.0 1e-9
check_equal density_missing_code  {dict get $missing dnl_worst_code} 500

# fast mode, 8 bits, code 77 a quarter LSB wider: 1.25 / (254.25 / 254) - 1
set eight [density::analyse [density::histogram [density_codes [density_ramp_hits [density_transitions 8 {77 1.25}] \
                                                                    -1.0 257.0 [expr {1.0 / 1024}]]] 8]]
check_equal density_8b_counted {dict get $eight codes} 254
check_near  density_8b_worst   {dict get $eight dnl_worst} 0.2488 1e-4
check_equal density_8b_code    {dict get $eight dnl_worst_code} 77

# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

set sparse [density_ramp_hits [density_transitions 10] -1.0 1025.0 [expr {1.0 / 512}]]
check_error density_too_few_hits   {density::analyse $sparse}
check_near  density_lower_minimum  {dict get [density::analyse $sparse 512] dnl_worst} 0.0 1e-9
check_error density_top_not_hit    {density::analyse [lreplace [lrepeat 1024 2000] end end 0]}
check_error density_bottom_not_hit {density::analyse [lreplace [lrepeat 1024 2000] 0 0 0]}
check_error density_code_above     {density::histogram {0 5 1023 1024} 10}
check_error density_code_below     {density::histogram {0 5 -1 1023} 10}
check_error density_empty_record   {density::histogram {} 10}
check_error density_bad_resolution {density::histogram {0 1 2} ten}
check_error density_garbled_file   {density::read_codes [file join $density_cases garbled.txt]}
check_error density_fraction_file  {density::read_codes [file join $density_cases fraction.txt]}
check_error density_hex_file       {density::read_codes [file join $density_cases hex.txt]}
check_error density_octal_file     {density::read_codes [file join $density_cases leading_zero.txt]}
check_error density_joined_file    {density::read_codes [file join $density_cases joined.txt]}
check_error density_empty_file     {density::measure [file join $density_cases empty.txt]}
check_error density_missing_file   {density::measure [file join $density_cases absent.txt]}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set density_script [file join $::root scripts density.tcl]
check_equal density_command_dnl {density_line [exec tclsh $density_script $wide_path] dnl_lsb} 0.499
check_error density_command_garbled {exec tclsh $density_script [file join $density_cases garbled.txt]}
check_error density_command_sparse  {exec tclsh $density_script $wide_path 10 2048}

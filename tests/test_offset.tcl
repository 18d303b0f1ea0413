# ----------------------------------------------------------------------------
# test_offset.tcl    Decision-level error from a synthetic log
# ----------------------------------------------------------------------------

source [file join $::root scripts offset_post.tcl]

# comparator threshold 3.0 mV; residue offsets c_A = 2 mV, c_B = -4 mV
proc offset_log {ca cb before after {servo {1 0 1 0}}} {
    set g 1.869
    set held 0.001
    set lines {}
    foreach {segment c d} [list 0 $ca 0 1 $ca 1 2 $cb 0 3 $cb 1] {
        set residue [expr {$g*($held - (2*$d - 1)*0.3) + $c}]
        lappend lines "offset_segment $segment held $held residue $residue"
    }
    set edge 21
    foreach d $servo {
        lappend lines "offset_servo edge $edge decision $d"
        incr edge
    }
    lappend lines "offset_threshold before $before after $after"
    return [join $lines \n]
}

set report [offset::report [offset_log 0.002 -0.004 0.0031 0.0029]]
regexp {decision_mv = ([-0-9.]+)} $report -> worst
regexp {residue_a_mv = ([-0-9.]+)} $report -> ca
check_near offset_residue_a {set ca} 2.0 0.01
# A to B: 3.0 - 4/1.869 = 0.86 mV; B to A: 3.0 + 2/1.869 = 4.07 mV
check_near offset_known {set worst} 4.1 0.051

# the sets exchanged pick the other direction, same answer
regexp {decision_mv = ([-0-9.]+)} [offset::report [offset_log -0.004 0.002 0.0031 0.0029]] -> swapped
check_near offset_other_order {set swapped} 4.1 0.051

# a negative worst keeps its sign
regexp {decision_mv = ([-0-9.]+)} [offset::report [offset_log 0.002 -0.020 -0.0031 -0.0029]] -> negative
check_near offset_negative {set negative} -13.7 0.051

check_error offset_missing_threshold {offset::report [join [lrange [split [offset_log 0 0 0 0] \n] 0 3] \n]}
check_error offset_missing_segment {offset::report [join [lrange [split [offset_log 0 0 0 0] \n] 1 4] \n]}
check_error offset_garbled {offset::parse "offset_segment 1 held x residue 0.1"}
check_error offset_garbled_servo {offset::parse "offset_servo edge 21 decision high"}

# a servo whose decisions never change has not found the threshold
check_error offset_servo_stuck_high {offset::report [offset_log 0.002 -0.004 0.0031 0.0029 {1 1 1 1}]}
check_error offset_servo_stuck_low {offset::report [offset_log 0.002 -0.004 0.0031 0.0029 {0 0 0 0}]}
check_error offset_servo_missing {offset::report [offset_log 0.002 -0.004 0.0031 0.0029 {}]}

# the command line fails on a missing log, as a sign-off run must
check_error offset_missing_log {exec tclsh [file join $::root scripts offset_post.tcl] [file join $::root tests cases no_such.log]}

# The bench command end to end: a stand-in ngspice on PATH prints a known
# log, or nothing, and the command prints the report of that log or fails.
proc offset_bench_run {log} {
    set work [file join $::root build tests offset_bench]
    file delete -force $work
    file mkdir [file join $work bin] [file join $work out]
    set handle [open [file join $work known.log] w]
    puts $handle $log
    close $handle
    set fake [file join $work bin ngspice]
    set handle [open $fake w]
    puts $handle "#!/bin/sh\ncat '[file join $work known.log]'\nexit 0"
    close $handle
    file attributes $fake -permissions 0755
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set handle [open [file join $work $name.spice] w]
        puts $handle "* stand-in"
        close $handle
    }
    set names {PATH SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
    }
    set ::env(PATH) "[file join $work bin]:$::env(PATH)"
    set ::env(SIGNOFF_DIR) [file join $work out]
    set ::env(SIGNOFF_HEADER) [file join $work SIGNOFF_HEADER.spice]
    set ::env(SIGNOFF_NETLIST) [file join $work SIGNOFF_NETLIST.spice]
    try {
        return [exec tclsh [file join $::root scripts offset_bench.tcl] 2>@1]
    } finally {
        foreach name $names {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

set known [offset_log 0.002 -0.004 0.0031 0.0029]
check_equal offset_bench_end_to_end {offset_bench_run $known} [offset::report $known]
check_error offset_bench_empty_log {offset_bench_run ""}

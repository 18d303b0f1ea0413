#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# convert_bench.tcl    Runs the convert deck in both modes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] convert_post.tcl]

namespace eval convert_bench {}

# log text and table of one run folder
proc convert_bench::results {run} {
    return [list [runs::log $run] [convert::read_table [file join $run convert.dat]]]
}

# the seven inputs, all converted in one run of each mode, so the reset
# and the first frame's warm-up are simulated once a mode
namespace eval convert_bench {
    variable inputs {-0.59 -0.35 -0.12 0.0004 0.12 0.35 0.59}
}

proc convert_bench::main {} {
    variable inputs
    set root [pwd]
    set decks {}
    foreach {bits fast} {8 1 10 0} {
        set settings [dict create fastmode $fast nframes [llength $inputs]]
        for {set k 0} {$k < [llength $inputs]} {incr k} {
            dict set settings vin$k [lindex $inputs $k]
        }
        lappend decks convert_$bits [runs::deck $root convert $settings]
    }
    set results [lmap run [runs::run_all $decks 2] {results $run}]
    puts [convert::report $results]
}

if {[info script] eq $::argv0} {
    if {[catch convert_bench::main message]} {
        puts stderr "convert_bench: $message"
        exit 1
    }
}

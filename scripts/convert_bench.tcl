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

# the seven inputs of each mode, in two runs of four and three frames, two
# runs at a time (bench_runs.tcl)
namespace eval convert_bench {
    variable inputs {-0.59 -0.35 -0.12 0.0004 0.12 0.35 0.59}
    variable chunks {{0 1 2 3} {4 5 6}}
}

proc convert_bench::main {} {
    variable inputs
    variable chunks
    set root [pwd]
    set decks {}
    foreach {bits fast} {8 1 10 0} {
        foreach chunk $chunks {
            set settings [dict create fastmode $fast nframes [llength $chunk]]
            set k 0
            foreach index $chunk {
                dict set settings vin$k [lindex $inputs $index]
                incr k
            }
            lappend decks convert_${bits}_[lindex $chunk 0] [runs::deck $root convert $settings]
        }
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

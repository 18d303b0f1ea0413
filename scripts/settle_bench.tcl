#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# settle_bench.tcl    Runs the settle deck's four runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] settle_post.tcl]

namespace eval settle_bench {
    # run, clock period, fast bias, frames
    variable settings {
        0 250n 1 19
        1 5u   1 4
        2 625n 0 4
        3 5u   0 4
    }
}

proc settle_bench::main {} {
    variable settings
    set root [pwd]
    set decks {}
    foreach {run tcyc fast frames} $settings {
        lappend decks settle_$run [runs::deck $root settle \
            [dict create run $run tcyc $tcyc fastbit $fast nframes $frames]]
    }
    set text [join [lmap folder [runs::run_all $decks 4] {runs::log $folder}] \n]
    puts [settle::report $text]
}

if {[info script] eq $::argv0} {
    if {[catch settle_bench::main message]} {
        puts stderr "settle_bench: $message"
        exit 1
    }
}

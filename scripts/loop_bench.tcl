#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop_bench.tcl    Runs the loop deck's six configurations
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] loop_post.tcl]

namespace eval loop_bench {}

proc loop_bench::main {} {
    set root [pwd]
    set decks {}
    for {set run 0} {$run < 6} {incr run} {
        lappend decks loop_$run [runs::deck $root loop \
            [dict create run $run config [expr {$run % 3}] fastbit [expr {$run / 3}]]]
    }
    set text [join [lmap folder [runs::run_all $decks 3] {runs::log $folder}] \n]
    puts [loop::report $text]
}

if {[info script] eq $::argv0} {
    if {[catch loop_bench::main message]} {
        puts stderr "loop_bench: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# offset_bench.tcl    Runs the offset deck for one corner and sample
# ----------------------------------------------------------------------------

# Signoff runs this once for each sample. The deck is written on the
# sample's header and the netlist of the stage as extracted, fingers kept,
# with the bias and phases blocks from their schematics, so the row reads
# the drawn stage where it has a layout.

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] offset_post.tcl]

namespace eval offset_bench {}

proc offset_bench::main {} {
    runs::announce 1
    set root [pwd]
    set runs::merge 0
    set decks [list offset [runs::deck $root offset [dict create]]]
    set folder [lindex [runs::run_all $decks 1] 0]
    puts [offset::report [runs::log $folder]]
}

if {[info script] eq $::argv0} {
    if {[catch offset_bench::main message]} {
        puts stderr "offset_bench: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# settle_bench.tcl    Runs the settle deck's five runs, or its 10-bit two
# ----------------------------------------------------------------------------

# With no argument the command runs all five runs and prints every figure of
# the settle deck (the converter's configuration). With the argument 10b it
# runs the two 10-bit runs only and prints err_10b_pct, the one figure of
# the drawn stage's own configuration, whose fast-mode figures the
# converter's configuration reads from the same extraction.

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] settle_post.tcl]

namespace eval settle_bench {
    # run, clock period, fast bias, frames, first frame of the deck's list.
    # The fast-mode frames at 250 ns are two runs, so that no run is much
    # longer than the others: the settle frames with the swing groups at
    # zero and +0.62 V (frames 0 to 9), and the groups at -0.62, +0.70 and
    # -0.70 V (frames 10 to 18), each group a priming frame and its pair.
    # The longest runs come first.
    variable settings {
        0 250n 1 10 0
        4 250n 1 9  10
        1 5u   1 4  0
        3 5u   0 4  0
        2 625n 0 4  0
    }
}

# The deck's inputs and forced decisions of its frames from first on, as
# the run's frames 0, 1 and so on, with the warm-up's decision that of the
# first of them; nothing for a run that starts at frame 0.
proc settle_bench::shifted {template first frames} {
    if {$first == 0} {
        return {}
    }
    set values [dict create]
    foreach {line name index value} [regexp -all -inline -line \
            {^\.param\s+(vin|fd)(\d+)\s*=\s*(\S+)\s*$} $template] {
        dict set values $name$index $value
    }
    set settings [dict create]
    for {set k 0} {$k < $frames} {incr k} {
        set from [expr {$first + $k}]
        foreach name {vin fd} {
            if {![dict exists $values $name$from]} {
                error "the settle deck has no $name$from"
            }
            dict set settings $name$k [dict get $values $name$from]
        }
    }
    set code [dict get $settings fd0]
    if {$code != 0 && $code != 7} {
        error "frame $first forces mixed decisions, which the warm-up cannot"
    }
    dict set settings pre_d [expr {$code == 7 ? 1 : 0}]
    return $settings
}

# the settings of the runs that a selection takes: all, or 10b
proc settle_bench::selected {selection} {
    variable settings
    switch -- $selection {
        all {
            return $settings
        }
        10b {
            set chosen {}
            foreach {run tcyc fast frames first} $settings {
                if {!$fast} {
                    lappend chosen $run $tcyc $fast $frames $first
                }
            }
            return $chosen
        }
        default {
            error "unknown selection '$selection': all or 10b"
        }
    }
}

proc settle_bench::main {{selection all}} {
    runs::announce [expr {[llength [selected $selection]] / 5}]
    set root [pwd]
    set handle [open [file join $root benches settle.spice]]
    set template [read $handle]
    close $handle
    set decks {}
    foreach {run tcyc fast frames first} [selected $selection] {
        set values [dict create run $run tcyc $tcyc fastbit $fast nframes $frames first $first]
        set values [dict merge $values [shifted $template $first $frames]]
        lappend decks settle_$run [runs::deck $root settle $values]
    }
    set text [join [lmap folder [runs::run_all $decks 5] {runs::log $folder}] \n]
    if {$selection eq "10b"} {
        puts [settle::report_10b $text]
    } else {
        puts [settle::report $text]
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] > 1} {
        puts stderr "settle_bench: usage: settle_bench.tcl ?all|10b?"
        exit 1
    }
    if {[catch {settle_bench::main {*}$argv} message]} {
        puts stderr "settle_bench: $message"
        exit 1
    }
}

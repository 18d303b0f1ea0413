#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# settle_post.tcl    Settling error and swing from the settle bench log
# ----------------------------------------------------------------------------

namespace eval settle {
    variable settle_frames 4
    variable swing_step    0.02
    variable swing_limit   0.01
}

# Reads settle_raw and swing_raw lines; any other line that starts with one
# of those words but does not parse, and a swing frame read twice (two runs
# that claim one frame), is an error.
proc settle::parse {text} {
    set raw   [dict create]
    set swing [dict create]
    set common [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "settle_cm*" $line]} {
            if {[scan $line "settle_cm run %d out_cm %g vcm %g%s" run out_cm vcm rest] != 3} {
                error "unparsed line: $line"
            }
            dict set common $run [expr {$out_cm - $vcm}]
        } elseif {[string match "settle_raw*" $line]} {
            if {[scan $line "settle_raw run %d frame %d cycle %d end %g high %g low %g%s" \
                     run frame cycle end high low rest] != 6} {
                error "unparsed line: $line"
            }
            dict set raw $run,$frame,$cycle [list $end $high $low]
        } elseif {[string match "swing_raw*" $line]} {
            if {[scan $line "swing_raw frame %d end %g%s" frame end rest] != 2} {
                error "unparsed line: $line"
            }
            if {[dict exists $swing $frame]} {
                error "swing frame $frame read twice"
            }
            dict set swing $frame $end
        }
    }
    return [list $raw $swing $common]
}

proc settle::fetch {raw key} {
    if {![dict exists $raw $key]} {
        error "missing measurement $key"
    }
    return [dict get $raw $key]
}

# Worst deviation from the long-phase value, in % of the largest step. The
# steps are the transfer (cycle 1) and the two residues after it.
proc settle::error_pct {raw run reference} {
    variable settle_frames
    set worst   0.0
    set largest 0.0
    for {set frame 0} {$frame < $settle_frames} {incr frame} {
        foreach cycle {1 2 3} {
            set final    [lindex [fetch $raw $reference,$frame,$cycle] 0]
            set previous [lindex [fetch $raw $reference,$frame,[expr {$cycle - 1}]] 0]
            lassign [fetch $raw $run,$frame,$cycle] end high low
            set step [expr {abs($final - $previous)}]
            if {$step > $largest} {
                set largest $step
            }
            foreach value [list $high $low] {
                set deviation [expr {abs($value - $final)}]
                if {$deviation > $worst} {
                    set worst $deviation
                }
            }
        }
    }
    if {$largest <= 0.0} {
        error "no step was measured"
    }
    return [expr {100.0 * $worst / $largest}]
}

# Largest residue level, smaller polarity, at which the incremental gain is
# within the limit of its value at zero output.
proc settle::swing {swing} {
    variable swing_step
    variable swing_limit
    set gain [dict create]
    foreach {name low} {zero 5 plus62 8 minus62 11 plus70 14 minus70 17} {
        set high  [expr {$low + 1}]
        set start [fetch $swing $low]
        dict set gain $name [expr {([fetch $swing $high] - $start) / $swing_step}]
        dict set level $name $start
    }
    set reference [dict get $gain zero]
    if {$reference == 0.0} {
        error "zero incremental gain at zero output"
    }
    set result {}
    foreach polarity {plus minus} {
        set reached 0.0
        set last_level 0.0
        set last_error 0.0
        foreach point {62 70} {
            set name $polarity$point
            set error [expr {abs([dict get $gain $name] / $reference - 1.0)}]
            set magnitude [expr {abs([dict get $level $name])}]
            if {$error <= $swing_limit} {
                set reached $magnitude
                set last_level $magnitude
                set last_error $error
            } else {
                # linear in the gain error between the last good point and this one
                set reached [expr {$last_level + ($magnitude - $last_level) \
                                   * ($swing_limit - $last_error) / ($error - $last_error)}]
                break
            }
        }
        lappend result $reached
    }
    return [tcl::mathfunc::min {*}$result]
}

# Largest change of the cycle-2 residue between a priming frame and the
# measured frame after it, which have the same input and decisions and
# differ only in the frame before them: the stage's memory of the previous
# residue, in mV.
proc settle::history_mv {swing} {
    set worst 0.0
    foreach primer {4 7 10 13 16} {
        set change [expr {abs([fetch $swing [expr {$primer + 1}]] - [fetch $swing $primer])}]
        set worst [expr {max($worst, $change)}]
    }
    return [expr {1000.0 * $worst}]
}

# Largest distance of the output common mode from vcm at the end of a run,
# in mV, over the runs given; a run without its reading is an error.
proc settle::cm_error_mv {common runs} {
    set worst 0.0
    foreach run $runs {
        if {![dict exists $common $run]} {
            error "no output common mode of run $run"
        }
        set worst [expr {max($worst, abs([dict get $common $run]))}]
    }
    return [expr {1000.0 * $worst}]
}

proc settle::report {text} {
    lassign [parse $text] raw swing common
    set lines {}
    lappend lines [format "err_fast_pct = %.5f" [error_pct $raw 0 1]]
    lappend lines [format "err_10b_pct = %.5f" [error_pct $raw 2 3]]
    lappend lines [format "swing_fast_v = %.4f" [swing $swing]]
    lappend lines [format "history_mv = %.3f" [history_mv $swing]]
    lappend lines [format "out_cm_error_mv = %.1f" [cm_error_mv $common {0 1 2 3 4}]]
    return [join $lines \n]
}

# the 10-bit figure alone, from a log of runs 2 and 3
proc settle::report_10b {text} {
    lassign [parse $text] raw swing
    return [format "err_10b_pct = %.5f" [error_pct $raw 2 3]]
}

if {[info script] eq $::argv0} {
    source [file join [file dirname [info script]] bench_log.tcl]
    bench_log_main settle_post settle::report
}

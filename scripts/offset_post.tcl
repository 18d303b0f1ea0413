#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# offset_post.tcl    Decision-level error from the offset bench log
# ----------------------------------------------------------------------------

namespace eval offset {
    variable gain 1.869
}

proc offset::parse {text} {
    set segments [dict create]
    set threshold {}
    set decisions {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "offset_segment*" $line]} {
            if {[scan $line "offset_segment %d held %g residue %g%s" segment held residue rest] != 3} {
                error "unparsed line: $line"
            }
            dict set segments $segment [list $held $residue]
        } elseif {[string match "offset_servo*" $line]} {
            if {[scan $line "offset_servo edge %d decision %d%s" edge decision rest] != 2} {
                error "unparsed line: $line"
            }
            lappend decisions $decision
        } elseif {[string match "offset_threshold*" $line]} {
            if {[scan $line "offset_threshold before %g after %g%s" before after rest] != 2} {
                error "unparsed line: $line"
            }
            set threshold [list $before $after]
        }
    }
    foreach segment {0 1 2 3} {
        if {![dict exists $segments $segment]} {
            error "missing segment $segment"
        }
    }
    if {$threshold eq ""} {
        error "missing comparator threshold"
    }
    # a threshold outside the servo's range gives one decision at every
    # strobe of the servo
    if {[llength $decisions] < 2} {
        error "missing servo decisions"
    }
    if {[llength [lsort -unique $decisions]] < 2} {
        error "the servo did not reach the comparator's threshold"
    }
    return [list $segments $threshold]
}

# residue offset of one set: mean over forced D, less G times the held value
proc offset::residue_offset {segments first} {
    variable gain
    lassign [dict get $segments $first] held0 residue0
    lassign [dict get $segments [expr {$first + 1}]] held1 residue1
    return [expr {($residue0 + $residue1)/2.0 - $gain*($held0 + $held1)/2.0}]
}

proc offset::report {text} {
    variable gain
    lassign [parse $text] segments threshold
    set comparator [expr {([lindex $threshold 0] + [lindex $threshold 1])/2.0}]
    set set_a [residue_offset $segments 0]
    set set_b [residue_offset $segments 2]
    set a_to_b [expr {$comparator + $set_b/$gain}]
    set b_to_a [expr {$comparator + $set_a/$gain}]
    set worse [expr {abs($a_to_b) >= abs($b_to_a) ? $a_to_b : $b_to_a}]
    set lines {}
    lappend lines [format "comparator_mv = %.2f" [expr {1000.0*$comparator}]]
    lappend lines [format "residue_a_mv = %.2f" [expr {1000.0*$set_a}]]
    lappend lines [format "residue_b_mv = %.2f" [expr {1000.0*$set_b}]]
    lappend lines [format "decision_mv = %.1f" [expr {1000.0*$worse}]]
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    source [file join [file dirname [info script]] bench_log.tcl]
    bench_log_main offset_post offset::report
}

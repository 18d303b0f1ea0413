# ----------------------------------------------------------------------------
# corner_report.tcl    Slack at each corner, closing clock and area
# ----------------------------------------------------------------------------
# Sourced by the flow's final report (POST_FINAL_REPORT_TCL) with the routed
# block, its parasitics and both corners loaded.

# The flow sources this file inside a procedure, so its state lives in a
# namespace of its own.
namespace eval corner_report {
    variable constraints [file join [file dirname [info script]] constraint.sdc]
    variable report_file [file join $::env(REPORTS_DIR) 6_corners.rpt]
    variable scenes      {slow fast}
}

# ----------------------------------------------------------------------------
# Worst slack of every check at a trial period
# ----------------------------------------------------------------------------
# The SDC scales its port budgets with ::trial_period, so the block is
# retimed as a whole. Setup and hold both count because hold between the
# two clock edges moves with the period.
proc corner_report::worst_slack_at {period} {
    variable constraints
    variable scenes
    set ::trial_period $period
    read_sdc $constraints
    set_propagated_clock [all_clocks]
    set worst 1e30
    foreach name $scenes {
        set scene [sta::find_scene $name]
        foreach check {max min} {
            set worst [expr {min($worst, [sta::worst_slack_scene $scene $check])}]
        }
    }
    return [expr {$worst * 1e9}]
}

proc corner_report::closing_period {} {
    set low  1.0
    set high 250.0
    if {[worst_slack_at $high] < 0} {
        return none
    }
    while {$high - $low > 0.05} {
        set middle [expr {($low + $high) / 2}]
        if {[worst_slack_at $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [format %.2f $high]
}

proc corner_report::main {} {
    variable constraints
    variable report_file
    variable scenes

    # slack tables at the SDC's period
    set handle [open $report_file w]
    close $handle
    foreach name $scenes {
        foreach {check title} {max setup min hold} {
            set handle [open $report_file a]
            puts $handle "\n== corner $name $title"
            close $handle
            report_checks -path_delay $check -scenes $name -format slack_only -digits 3 >> $report_file
        }
    }

    # closing clock
    set period [closing_period]
    unset ::trial_period
    read_sdc $constraints
    set_propagated_clock [all_clocks]

    # core and cell area
    set block [ord::get_db_block]
    set scale [expr {double([$block getDbUnitsPerMicron])}]
    set core  [$block getCoreArea]
    set core_area [expr {[$core dx] / $scale * [$core dy] / $scale}]
    set cell_area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] ne "CORE_SPACER"} {
            set cell_area [expr {$cell_area + [$master getWidth] / $scale * [$master getHeight] / $scale}]
        }
    }

    set handle [open $report_file a]
    puts $handle "\n== closing clock"
    puts $handle "period $period ns"
    puts $handle "\n== area"
    puts $handle [format "core %.1f um2" $core_area]
    puts $handle [format "cells %.1f um2" $cell_area]
    close $handle
}

corner_report::main

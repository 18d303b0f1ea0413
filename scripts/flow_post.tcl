#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_post.tcl    Figures from the controller's flow reports
# ----------------------------------------------------------------------------

namespace eval flow {
    variable corners {slow fast}
    variable checks  {setup hold}
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Detailed route log
# ----------------------------------------------------------------------------
# The router prints a count after every iteration and the antenna checker
# runs more than once, so the last line of each kind is the final one.
proc flow::last_count {text tag pattern what} {
    set count ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "\\\[INFO $tag\\\]*" $line]} {
            continue
        }
        if {![regexp $pattern $line -> count]} {
            error "unparsed line: $line"
        }
    }
    if {$count eq ""} {
        error "no $what count in the route log"
    }
    return $count
}

proc flow::route_counts {text} {
    return [dict create \
        drc          [last_count $text DRT-0199 {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "DRC"] \
        antenna_nets [last_count $text ANT-0002 {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "antenna net"] \
        antenna_pins [last_count $text ANT-0001 {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} "antenna pin"]]
}

# ----------------------------------------------------------------------------
# Corner report (flow/corner_report.tcl)
# ----------------------------------------------------------------------------
# Each slack section holds OpenSTA's slack table, one row for each path
# group; the worst group stands for the section.
proc flow::corner_report {text} {
    variable corners
    variable checks
    set result  [dict create]
    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^== (.+)$} $line -> title]} {
            set section $title
            if {[dict exists $result $section]} {
                error "section repeated: $line"
            }
            dict set result $section {}
            continue
        }
        if {$section eq ""} {
            error "unparsed line: $line"
        }
        if {[regexp {^corner (\S+) (\S+)$} $section -> corner check]} {
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
                error "unparsed line in '$section': $line"
            }
            dict lappend result $section [lindex $line 1]
        } elseif {$section eq "closing clock"} {
            if {![regexp {^period (\S+) ns$} $line -> period]
                    || !($period eq "none" || [string is double -strict $period])} {
                error "unparsed line in '$section': $line"
            }
            dict lappend result $section $period
        } elseif {$section eq "area"} {
            if {![regexp {^(core|cells) (\S+) um2$} $line -> name area]
                    || ![string is double -strict $area]} {
                error "unparsed line in '$section': $line"
            }
            dict lappend result $section $name $area
        } else {
            error "unknown section: $section"
        }
    }

    set figures [dict create]
    foreach corner $corners {
        foreach check $checks {
            set section "corner $corner $check"
            if {![dict exists $result $section] || [llength [dict get $result $section]] == 0} {
                error "no slack in section '$section'"
            }
            dict set figures $corner $check [tcl::mathfunc::min {*}[dict get $result $section]]
        }
    }
    if {![dict exists $result "closing clock"] || [llength [dict get $result "closing clock"]] != 1} {
        error "no closing clock"
    }
    dict set figures period [dict get $result "closing clock"]
    foreach name {core cells} {
        if {![dict exists $result area] || ![dict exists [dict get $result area] $name]} {
            error "no $name area"
        }
        dict set figures $name [dict get $result area $name]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
proc flow::worst {figures check} {
    variable corners
    return [tcl::mathfunc::min {*}[lmap corner $corners {dict get $figures $corner $check}]]
}

proc flow::report {route corner_figures seconds} {
    variable corners
    set lines {}
    lappend lines [format "violations = %d" [expr {[dict get $route drc] + [dict get $route antenna_nets]}]]
    lappend lines [format "setup_slack_ns = %.3f" [worst $corner_figures setup]]
    lappend lines [format "hold_slack_ns = %.3f" [worst $corner_figures hold]]
    lappend lines [format "flow route: %d DRC, %d antenna nets, %d antenna pins" \
        [dict get $route drc] [dict get $route antenna_nets] [dict get $route antenna_pins]]
    foreach corner $corners {
        lappend lines [format "flow corner %s: setup %.3f ns, hold %.3f ns" $corner \
            [dict get $corner_figures $corner setup] [dict get $corner_figures $corner hold]]
    }
    set period [dict get $corner_figures period]
    if {$period eq "none"} {
        lappend lines "flow clock: the SDC period is not met"
    } else {
        lappend lines [format "flow clock: closes at %.2f ns (%.1f MHz)" $period [expr {1e3 / $period}]]
    }
    lappend lines [format "flow area: core %.1f um2, cells %.1f um2" \
        [dict get $corner_figures core] [dict get $corner_figures cells]]
    lappend lines [format "flow time: %d s" $seconds]
    return [join $lines \n]
}

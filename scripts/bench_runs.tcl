# ----------------------------------------------------------------------------
# bench_runs.tcl    Runs one bench deck at several settings
# ----------------------------------------------------------------------------

# A command bench writes its deck once for each setting into its own folder
# under SIGNOFF_DIR, on the corner's header and the netlist that signoff
# wrote, and runs them one after another, one ngspice thread each. Signoff
# runs benches side by side, one for each core; when the convert and loop
# benches started all their runs at once, in the sign-off run of the CI on
# a 2-core machine, both passed the 15-minute time-out, and with two runs
# at a time on a full 8-core machine each run had half a core and took about
# a quarter more CPU time. One run at a time keeps a command bench on one
# core, as a deck bench is. The tolerance bench, a make target that runs
# alone, starts its four runs at once. Each run is a fresh ngspice
# process, because a second transient after alterparam and reset in one
# process did not always start from the state a fresh run has.

namespace eval runs {}

proc runs::require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# the anorad subcircuit alone, without the includes of its blocks
proc runs::top {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {(\.subckt anorad .*?\.ends anorad)} $text -> top]} {
        error "no anorad subcircuit in $path"
    }
    return $top
}

# The deck with its include of anorad.spice replaced by the corner's header,
# the netlist and the analog top, the given parameters set, extra lines
# placed before its .control section, and the project root filled in.
proc runs::deck {root name settings {extra {}}} {
    set handle [open [file join $root benches $name.spice]]
    set template [read $handle]
    close $handle
    set top [top [file join $root cells anorad.spice]]
    set header  [require SIGNOFF_HEADER]
    set netlist [require SIGNOFF_NETLIST]
    set lines {}
    set included 0
    set found [dict create]
    foreach line [split $template \n] {
        if {[string match ".include*anorad.spice" $line]} {
            lappend lines ".include $header" ".include $netlist" $top
            incr included
        } elseif {[regexp {^\.param (\w+)\s*=} $line -> parameter] && [dict exists $settings $parameter]} {
            lappend lines ".param $parameter = [dict get $settings $parameter]"
            dict set found $parameter 1
        } elseif {$line eq ".control"} {
            lappend lines {*}$extra $line
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    if {$included != 1} {
        error "$name.spice needs one include of anorad.spice"
    }
    foreach parameter [dict keys $settings] {
        if {![dict exists $found $parameter]} {
            error "$name.spice has no parameter $parameter"
        }
    }
    return [join $lines \n]
}

# Runs each named deck in its own folder, one after another or with
# at_once all together, and returns the folders. An exit status other than
# zero or an ngspice error line fails; the runs after a failed one still
# run, so every log is there.
proc runs::run_all {decks {at_once 0}} {
    set folder [require SIGNOFF_DIR]
    set failed {}
    set pipes {}
    foreach {name text} $decks {
        set run [file join $folder $name]
        file mkdir $run
        set handle [open [file join $run run.sp] w]
        puts $handle $text
        close $handle
        lappend pipes $name [open "|sh -c {cd '$run' && exec ngspice -b run.sp > run.log 2>&1}" r]
        if {!$at_once} {
            wait_all pipes failed
        }
    }
    wait_all pipes failed
    set folders {}
    foreach {name text} $decks {
        set run [file join $folder $name]
        foreach line [split [log $run] \n] {
            if {[regexp {^\s*Error} $line]} {
                lappend failed "$name: [string trim $line]"
            }
        }
        lappend folders $run
    }
    if {$failed ne ""} {
        error [join $failed "; "]
    }
    return $folders
}

# Waits for every started run and empties the list, noting each failure.
proc runs::wait_all {pipes_name failed_name} {
    upvar $pipes_name pipes $failed_name failed
    foreach {name pipe} $pipes {
        if {[catch {close $pipe} message]} {
            lappend failed "$name failed: $message"
        }
    }
    set pipes {}
}

proc runs::log {run} {
    set handle [open [file join $run run.log]]
    set text [read $handle]
    close $handle
    return $text
}

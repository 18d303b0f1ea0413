# ----------------------------------------------------------------------------
# bench_runs.tcl    Runs one bench deck at several settings
# ----------------------------------------------------------------------------

# A command bench writes its deck once for each setting into its own folder
# under SIGNOFF_DIR, on the corner's header and the netlist that signoff
# wrote, and runs them at most WIDTH at a time, one ngspice thread each,
# starting the next run as soon as any run ends. Each run is a fresh ngspice
# process, because a second transient after alterparam and reset in one
# process did not always start from the state a fresh run has.
#
# Widths. Signoff runs one bench for each core and takes them in the order
# of the specification's rows: the settle bench shares the machine with the
# short offset samples, then the loop and convert benches share it with
# each other. The settle bench runs two at a time, its long fast-mode run
# beside the three short ones. The convert and loop benches run two at a
# time. On the extracted stage a corner of the convert bench costs about
# 17 CPU minutes and one of the loop bench about 8.5: one run at a time
# took the convert bench past the 15-minute time-out, and four at a time
# with the loop bench at two kept three times as many runs as cores going,
# which took every loop corner past it (design failures note). The
# tolerance bench, a make target that runs alone, starts its four runs at
# once.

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

# Includes for the blocks around the stage that the netlist does not hold.
# The stage's benches list the stage alone, which is drawn, so they take the
# bias and phases blocks, and the kit's standard cells that the phases block
# uses, from their schematics.
proc runs::fixtures {root netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines {}
    foreach cell {bias phases} {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            lappend lines ".include [file join $root cells $cell.spice]"
            if {$cell eq "phases"} {
                lappend lines ".include [file join [require PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
            }
        }
    }
    return $lines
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
            lappend lines ".include $header" ".include $netlist" {*}[fixtures $root $netlist] $top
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

# Runs each named deck in its own folder, at most width at a time (0 for
# all at once), and returns the folders in the order given. An exit status
# other than zero or an ngspice error line fails; the runs after a failed
# one still run, so every log is there.
proc runs::run_all {decks {width 1}} {
    variable finished
    set folder [require SIGNOFF_DIR]
    if {![string is integer -strict $width] || $width < 0} {
        error "run width must be a count, not '$width'"
    }
    set pending {}
    foreach {name text} $decks {
        set run [file join $folder $name]
        file mkdir $run
        set handle [open [file join $run run.sp] w]
        puts $handle $text
        close $handle
        lappend pending $name $run
    }
    set failed {}
    set running [dict create]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && ($width == 0 || [dict size $running] < $width)} {
            set pending [lassign $pending name run]
            set pipe [open "|sh -c {cd '$run' && exec ngspice -b run.sp 2>&1}" r]
            set log [open [file join $run run.log] w]
            fconfigure $pipe -blocking 0 -translation binary
            fconfigure $log -translation binary
            fcopy $pipe $log -command [list runs::ended $pipe $log]
            dict set running $pipe $name
        }
        set finished {}
        vwait runs::finished
        lassign $finished pipe copy_error
        set name [dict get $running $pipe]
        dict unset running $pipe
        if {$copy_error ne ""} {
            lappend failed "$name: its log was cut short: $copy_error"
        }
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend failed "$name failed: $message"
        }
    }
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

# The run's output is copied to its log until ngspice exits and closes it;
# an error of the copy is passed on, so a cut log fails the run.
proc runs::ended {pipe log bytes {message {}}} {
    variable finished
    close $log
    set finished [list $pipe $message]
}

proc runs::log {run} {
    set handle [open [file join $run run.log]]
    set text [read $handle]
    close $handle
    return $text
}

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
# each other. Every run also holds one of as many run slots as there are
# cores (below), so a width is what a bench may use when cores are free:
# four for the settle and convert benches, three for the loop bench, one
# for an offset sample. Without the slots, two at a time in the convert and
# loop benches kept twice as many runs as cores going, and a convert corner
# ran past its 15 minutes (design failures note). The tolerance bench, a
# make target that runs alone, starts its four runs at once.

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

# ----------------------------------------------------------------------------
# Run slots shared by every bench of a sign-off run
# ----------------------------------------------------------------------------
# Signoff runs one bench for each core, and a bench that runs two decks at a
# time on a full machine halves the speed of every run beside it; a corner
# of the convert bench then took its 15 minutes. Every ngspice run therefore
# holds one of as many slots as the machine has cores, a file in a folder
# that every bench of the run shares. A bench with nothing running is
# served first: the others take no second slot while it waits. Slots of a
# process that has died are taken back.

proc runs::slot_folder {} {
    if {[info exists ::env(RUN_SLOTS)] && $::env(RUN_SLOTS) ne ""} {
        set folder $::env(RUN_SLOTS)
    } else {
        set folder [file join [pwd] build run_slots]
    }
    file mkdir $folder
    return $folder
}

proc runs::slot_count {} {
    if {[info exists ::env(RUN_SLOT_COUNT)] && $::env(RUN_SLOT_COUNT) ne ""} {
        set count $::env(RUN_SLOT_COUNT)
    } else {
        # signoff sets OMP_NUM_THREADS to 1, which nproc would report
        set count [string trim [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "run slot count must be a positive count, not '$count'"
    }
    return $count
}

proc runs::alive {pid} {
    return [expr {[string is integer -strict $pid] && [file exists /proc/$pid]}]
}

# the pid written in a slot or request file, or the file removed if its
# process has died
proc runs::owner {path} {
    if {[catch {open $path r} handle]} {
        return ""
    }
    set pid [string trim [read $handle]]
    close $handle
    if {$pid eq ""} {
        return ""
    }
    if {![alive $pid]} {
        file delete $path
        return ""
    }
    return $pid
}

# a slot's file, or "" if every slot is held; a bench that already runs
# something takes no slot while another bench waits with nothing running
proc runs::take_slot {running} {
    set folder [slot_folder]
    set me [pid]
    if {$running > 0} {
        foreach path [glob -nocomplain -directory $folder want_*] {
            set pid [owner $path]
            if {$pid ne "" && $pid != $me} {
                return ""
            }
        }
    }
    for {set index 0} {$index < [slot_count]} {incr index} {
        set path [file join $folder slot_$index]
        owner $path
        if {![catch {open $path {WRONLY CREAT EXCL}} handle]} {
            puts $handle $me
            close $handle
            return $path
        }
    }
    return ""
}

proc runs::want {waiting} {
    set path [file join [slot_folder] want_[pid]]
    if {$waiting} {
        set handle [open $path w]
        puts $handle [pid]
        close $handle
    } else {
        file delete $path
    }
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Runs each named deck in its own folder, at most width at a time (0 for
# all at once) and each in a run slot, and returns the folders in the order
# given. An exit status other than zero or an ngspice error line fails; the
# runs after a failed one still run, so every log is there.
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
            set slot [take_slot [dict size $running]]
            if {$slot eq ""} {
                break
            }
            set pending [lassign $pending name run]
            set pipe [open "|sh -c {cd '$run' && exec ngspice -b run.sp 2>&1}" r]
            set log [open [file join $run run.log] w]
            fconfigure $pipe -blocking 0 -translation binary
            fconfigure $log -translation binary
            fcopy $pipe $log -command [list runs::ended $pipe $log]
            dict set running $pipe [list $name $slot]
        }
        want [expr {[llength $pending] > 0 && [dict size $running] == 0}]
        set finished {}
        set poll [after 2000 {set runs::finished {}}]
        vwait runs::finished
        after cancel $poll
        if {$finished eq ""} {
            continue
        }
        lassign $finished pipe copy_error
        lassign [dict get $running $pipe] name slot
        dict unset running $pipe
        file delete $slot
        if {$copy_error ne ""} {
            lappend failed "$name: its log was cut short: $copy_error"
        }
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend failed "$name failed: $message"
        }
    }
    want 0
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

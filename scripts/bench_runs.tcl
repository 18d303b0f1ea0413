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
# each other, then the model bench. Every run also holds one of as many run
# slots as there are cores, the oldest bench served first (below), so a
# width is what a bench may use when cores are free: four for the settle and
# convert benches, three for the loop bench, one for an offset sample. The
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

# Parallel transistor fingers of the netlist merged into one instance each.
# Magic extracts every finger of a device as its own transistor, 296 in the
# stage for 208 distinct devices. Fingers with the same terminals (drain
# and source either way round), model, width and length become one
# instance with m and the kit's mult set to their count and their junction
# areas and perimeters averaged, so the currents and junctions are those of
# the fingers and the mismatch sigma falls by the square root of the count,
# as it does for independent fingers. A device line with a continuation is
# kept as it is. The offset bench, whose row is judged sample by sample,
# keeps the fingers, so that its mismatch draws are the extraction's own.
namespace eval runs {
    variable merge 1
}

proc runs::merge_fingers {text} {
    set lines [split $text \n]
    set count [llength $lines]
    set groups [dict create]
    set kept {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines [expr {$index + 1}]]
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} $line] || [string match "+*" $next]
            || [llength $fields] < 6 || ![regexp {fet} [lindex $fields 5]]} {
            lappend kept $line
            continue
        }
        lassign $fields name drain gate source bulk model
        set values [dict create ad 0 as 0 pd 0 ps 0]
        set other {}
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "unparsed transistor parameter '$field' in: $line"
            }
            if {$key in {ad as pd ps}} {
                if {![string is double -strict $value]} {
                    error "transistor $key is not a number in: $line"
                }
                dict set values $key $value
            } elseif {$key in {m mult}} {
                error "transistor already multiplied in: $line"
            } else {
                lappend other $key=$value
            }
        }
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            set values [dict create ad [dict get $values as] as [dict get $values ad] \
                            pd [dict get $values ps] ps [dict get $values pd]]
        }
        set key [list $drain $gate $source $bulk $model [lsort $other]]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name 0 {ad 0 as 0 pd 0 ps 0}]
            lappend kept [list merged $key]
        }
        lassign [dict get $groups $key] first fingers sums
        foreach area {ad as pd ps} {
            dict set sums $area [expr {[dict get $sums $area] + [dict get $values $area]}]
        }
        dict set groups $key [list $first [incr fingers] $sums]
    }
    set out {}
    foreach entry $kept {
        if {[llength $entry] != 2 || [lindex $entry 0] ne "merged"
            || ![dict exists $groups [lindex $entry 1]]} {
            lappend out $entry
            continue
        }
        set key [lindex $entry 1]
        lassign $key drain gate source bulk model other
        lassign [dict get $groups $key] name fingers sums
        set line "$name $drain $gate $source $bulk $model"
        foreach area {ad as pd ps} {
            append line " $area=[format %.6g [expr {double([dict get $sums $area]) / $fingers}]]"
        }
        append line " [join $other { }]"
        if {$fingers > 1} {
            append line " m=$fingers mult=$fingers"
        }
        lappend out $line
    }
    return [join $out \n]
}

# the netlist that signoff wrote, with its fingers merged unless the bench
# keeps them, written once into the bench's own folder
proc runs::netlist {} {
    variable merge
    set netlist [require SIGNOFF_NETLIST]
    if {!$merge} {
        return $netlist
    }
    set merged [file join [require SIGNOFF_DIR] merged_netlist.spice]
    if {![file exists $merged]} {
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        set handle [open $merged w]
        puts -nonewline $handle [merge_fingers $text]
        close $handle
    }
    return $merged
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
    set netlist [netlist]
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
# that every bench of the run shares. A bench that wants another slot
# leaves a request with the time it started, and the oldest request is
# served first: a bench that started earlier has less of its 15 minutes
# left. Slots and requests of a process that has died are taken back.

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

# the first word of a slot or request file, its owner's pid, or "" with the
# file removed if that process has died
proc runs::owner {path} {
    if {[catch {open $path r} handle]} {
        return ""
    }
    set text [string trim [read $handle]]
    close $handle
    set pid [lindex $text 0]
    if {$pid eq ""} {
        return ""
    }
    if {![alive $pid]} {
        file delete $path
        return ""
    }
    return $pid
}

# a slot's file, or "" if every slot is held or an older bench is waiting
proc runs::take_slot {started} {
    set folder [slot_folder]
    set me [pid]
    foreach path [glob -nocomplain -directory $folder want_*] {
        set pid [owner $path]
        if {$pid eq "" || $pid == $me} {
            continue
        }
        if {[catch {open $path r} handle]} {
            continue
        }
        set other [lindex [string trim [read $handle]] 1]
        close $handle
        if {[string is wideinteger -strict $other] && $other < $started} {
            return ""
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

# the bench's request for a slot, with the time it started, or none
proc runs::want {waiting started} {
    set path [file join [slot_folder] want_[pid]]
    if {$waiting} {
        set handle [open $path w]
        puts $handle "[pid] $started"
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
    set started [clock milliseconds]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && ($width == 0 || [dict size $running] < $width)} {
            set slot [take_slot $started]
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
        want [expr {[llength $pending] > 0 && ($width == 0 || [dict size $running] < $width)}] $started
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
    want 0 $started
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

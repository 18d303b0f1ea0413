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
# slots as there are cores, served in the order of runs::precedes, so a
# width is what a bench may use when cores are free: five for the settle
# bench, four for the convert bench, three for the loop bench, one for an
# offset sample. The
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
# as it does for independent fingers. A device line with a continuation, a
# schematic's device sized by expressions, and a device that does not give
# all four junction sizes (a standard cell's, whose junctions the kit's
# model sizes) are kept as they are. The offset bench, whose row is judged sample by sample,
# keeps the fingers, so that its mismatch draws are the extraction's own.
namespace eval runs {
    variable merge 1
}

# the definition that a line lies in, from the one before it: devices merge
# only with devices of the same definition. A netlist may define one
# subcircuit twice (the kit's standard cells, beside a netlist that holds
# some of them), and ngspice keeps the first, so each definition is its own
# scope, named with its line's index.
proc runs::scope {scope fields index} {
    set word [string tolower [lindex $fields 0]]
    if {$word eq ".subckt"} {
        return "[lindex $fields 1]#$index"
    } elseif {$word eq ".ends"} {
        return ""
    }
    return $scope
}

# The netlist with its parallel instances merged. For each line without a
# continuation, `keyer fields line` returns "" to keep the line, or a key
# and a value; lines of one scope with equal keys become one line, written
# at the first one's place by `writer key values`.
proc runs::regroup {text keyer writer} {
    set lines [split $text \n]
    set count [llength $lines]
    set groups [dict create]
    set kept {}
    set scope ""
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set fields [regexp -all -inline {\S+} $line]
        set scope [scope $scope $fields $index]
        if {[string match "+*" [lindex $lines [expr {$index + 1}]]]} {
            lappend kept [list line $line]
            continue
        }
        set found [$keyer $fields $line]
        if {$found eq ""} {
            lappend kept [list line $line]
            continue
        }
        lassign $found key value
        set key [list $scope {*}$key]
        if {![dict exists $groups $key]} {
            lappend kept [list group $key]
        }
        dict lappend groups $key $value
    }
    set out {}
    foreach entry $kept {
        lassign $entry kind item
        if {$kind eq "line"} {
            lappend out $item
        } else {
            lappend out [$writer [lrange $item 1 end] [dict get $groups $item]]
        }
    }
    return [join $out \n]
}

# an instance's key=value fields as a list of keys and values; a field of
# another form fails
proc runs::parameters {fields kind line} {
    set pairs {}
    foreach field $fields {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "unparsed $kind parameter '$field' in: $line"
        }
        lappend pairs $key $value
    }
    return $pairs
}

# a transistor's key (terminals, drain and source in order, model and other
# parameters) and its name and junctions, or "" for a line kept as it is
proc runs::finger_key {fields line} {
    if {![regexp -nocase {^x} $line] || [llength $fields] < 6
        || ![regexp {fet} [lindex $fields 5]]} {
        return ""
    }
    if {[regexp {[{}']} $line]} {
        # a schematic device sized by expressions: one device, no fingers
        return ""
    }
    lassign $fields name drain gate source bulk model
    set values [dict create]
    set other {}
    foreach {key value} [parameters [lrange $fields 6 end] transistor $line] {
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
    if {[dict size $values] != 4} {
        # a device whose junctions the kit's model sizes itself
        return ""
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        set values [dict create ad [dict get $values as] as [dict get $values ad] \
                        pd [dict get $values ps] ps [dict get $values pd]]
    }
    return [list [list $drain $gate $source $bulk $model [lsort $other]] [list $name $values]]
}

proc runs::finger_line {key fingers} {
    lassign $key drain gate source bulk model other
    set name [lindex $fingers 0 0]
    set line "$name $drain $gate $source $bulk $model"
    foreach area {ad as pd ps} {
        set sum 0
        foreach finger $fingers {
            set sum [expr {$sum + [dict get [lindex $finger 1] $area]}]
        }
        append line " $area=[format %.6g [expr {double($sum) / [llength $fingers]}]]"
    }
    append line " [join $other { }]"
    if {[llength $fingers] > 1} {
        append line " m=[llength $fingers] mult=[llength $fingers]"
    }
    return $line
}

proc runs::merge_fingers {text} {
    return [regroup $text runs::finger_key runs::finger_line]
}

# Parallel MIM units merged into one instance each. The capacitor array is
# extracted as 563 units of 2 x 2 um, 177 of them dummies, in 17 pairs of
# terminals. Units with the same terminals, in the same order, and the same
# size become one instance with m and the kit's mf set to their count: m
# multiplies the capacitance and divides the plate and via resistances, so
# the instance is the units in parallel exactly. The kit draws a unit's
# mismatch in the instance, so this is done only where the corner draws no
# mismatch (capacitors_mergeable); a mismatch sample keeps every unit and
# its own draw.
proc runs::capacitor_key {fields line} {
    if {![regexp -nocase {^x} $line] || [lindex $fields 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
        return ""
    }
    lassign $fields name top bottom
    set size [dict create]
    foreach {key value} [parameters [lrange $fields 4 end] capacitor $line] {
        if {$key ni {w l}} {
            error "capacitor parameter $key is not merged, in: $line"
        }
        if {![string is double -strict $value]} {
            error "capacitor $key is not a number in: $line"
        }
        dict set size $key $value
    }
    if {[dict size $size] != 2} {
        error "capacitor without its width and length: $line"
    }
    return [list [list $top $bottom [dict get $size w] [dict get $size l]] $name]
}

proc runs::capacitor_line {key names} {
    lassign $key top bottom w l
    set line "[lindex $names 0] $top $bottom sky130_fd_pr__cap_mim_m3_1 l=$l w=$w"
    if {[llength $names] > 1} {
        append line " mf=[llength $names] m=[llength $names]"
    }
    return $line
}

proc runs::merge_capacitors {text} {
    return [regroup $text runs::capacitor_key runs::capacitor_line]
}

# 1 if the corner's header switches mismatch off, 0 if on; a header that
# says neither fails
proc runs::capacitors_mergeable {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$} $text -> on]} {
        error "no MC_MM_SWITCH of 0 or 1 in $header"
    }
    return [expr {!$on}]
}

# the netlist that signoff wrote, with its fingers merged unless the bench
# keeps them, and its MIM units merged where the corner draws no mismatch,
# written once into the bench's own folder
proc runs::netlist {} {
    variable merge
    set netlist [require SIGNOFF_NETLIST]
    if {!$merge} {
        return $netlist
    }
    set merged [file join [require SIGNOFF_DIR] merged_netlist.spice]
    if {![file exists $merged]} {
        set handle [open $netlist]
        set text [merge_fingers [read $handle]]
        close $handle
        if {[capacitors_mergeable [require SIGNOFF_HEADER]]} {
            set text [merge_capacitors $text]
        }
        set handle [open $merged w]
        puts -nonewline $handle $text
        close $handle
    }
    return $merged
}

# The netlist of runs::netlist with the given lines added inside the stage's
# subcircuit, written as the named file in the bench's folder; the nets that
# such lines tie to must be there.
proc runs::inside_stage {added name} {
    set source [netlist]
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.subckt\s+stage\s} $text]} {
        error "no stage subcircuit in $source"
    }
    foreach net {outp outn sum_p sum_n vcmi vcm xota_cmctl} {
        if {![regexp "\[ \t\]$net\[ \t\n\]" $text]} {
            error "the stage's netlist has no net $net"
        }
    }
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+stage\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend lines {*}[lmap path [split [string trim $added] \n] {string trim $path}]
            set inside 0
        }
        lappend lines $line
    }
    set path [file join [require SIGNOFF_DIR] $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A deck of runs::deck on the given netlist in place of runs::netlist's,
# such as one of runs::inside_stage.
proc runs::on_netlist {text path} {
    set include ".include [netlist]\n"
    if {[string first $include $text] < 0} {
        error "the deck does not include [netlist]"
    }
    return [string map [list $include ".include $path\n"] $text]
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
# leaves a request with the time it started and the runs it still has to
# start, and the oldest request is served first, since a bench that started
# earlier has less of its 15 minutes left; among benches that started in
# the same 30 s, the one with the most runs to start (runs::precedes).
# Slots and requests of a process that has died are taken back.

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

# Order of service. Signoff starts the settle bench and the first offset
# samples in the same second, and by the start time alone the samples,
# one run each, took six of the eight slots and the settle bench's later
# runs waited 7.5 minutes (CI run of 92b85b5, where its ss_cold corner
# passed its 15 minutes). Benches are therefore ordered by the 30 s in which
# they started, then by the runs they still have to start, the most first,
# then by the start itself: a total order, so no two benches can each wait
# for the other. 1 if a bench (started, pending) goes before another.
proc runs::precedes {started pending other_started other_pending} {
    set bucket [expr {$started / 30000}]
    set other_bucket [expr {$other_started / 30000}]
    if {$bucket != $other_bucket} {
        return [expr {$bucket < $other_bucket}]
    }
    if {$pending != $other_pending} {
        return [expr {$pending > $other_pending}]
    }
    return [expr {$started < $other_started}]
}

# a slot's file, or "" if every slot is held or a bench that goes first is
# waiting
proc runs::take_slot {started {pending 1}} {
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
        lassign [string trim [read $handle]] - other other_pending
        close $handle
        if {![string is wideinteger -strict $other]} {
            continue
        }
        if {![string is integer -strict $other_pending]} {
            set other_pending 1
        }
        if {[precedes $other $other_pending $started $pending]} {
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

# A bench announces the runs it will start as soon as its command starts,
# with the command's start time, before it writes its decks. A bench that
# merges the stage's fingers takes a few seconds to write them, and without
# the announcement the offset samples that signoff starts in the same second
# took the slots first: in the CI run of 15b9401 the settle bench's ss_hot
# runs started 6.5 minutes after its command.
namespace eval runs {
    variable announced ""
}

proc runs::announce {count} {
    variable announced
    if {![string is integer -strict $count] || $count < 1} {
        error "a bench announces a positive count of runs, not '$count'"
    }
    set announced [clock milliseconds]
    want 1 $announced $count
}

# the bench's request for a slot, with the time it started and the runs it
# still has to start, or none
proc runs::want {waiting started {pending 1}} {
    set path [file join [slot_folder] want_[pid]]
    if {$waiting} {
        set handle [open $path w]
        puts $handle "[pid] $started $pending"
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
    variable announced
    set started [expr {$announced ne "" ? $announced : [clock milliseconds]}]
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && ($width == 0 || [dict size $running] < $width)} {
            set slot [take_slot $started [expr {[llength $pending] / 2}]]
            if {$slot eq ""} {
                break
            }
            set pending [lassign $pending name run]
            # stdout line-buffered, so that a note on stderr cannot land
            # inside a printed line
            set pipe [open "|sh -c {cd '$run' && exec stdbuf -oL ngspice -b run.sp 2>&1}" r]
            set log [open [file join $run run.log] w]
            fconfigure $pipe -blocking 0 -translation binary
            fconfigure $log -translation binary
            fcopy $pipe $log -command [list runs::ended $pipe $log]
            dict set running $pipe [list $name $slot]
        }
        want [expr {[llength $pending] > 0 && ($width == 0 || [dict size $running] < $width)}] $started \
            [expr {[llength $pending] / 2}]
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

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# convert_bench.tcl    Runs the convert deck in both modes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] convert_post.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval convert_bench {}

# log text and table of one run folder
proc convert_bench::results {run} {
    return [list [runs::log $run] [convert::read_table [file join $run convert.dat]]]
}

# The five inputs of each mode, in two runs of three and two frames, up to
# four runs at a time (bench_runs.tcl): both ends of the range, zero, whose
# residues lie near the comparator in most cycles, and 0.12 V either side
# of it; the largest code errors were at zero and +0.12 V. With seven
# inputs, -0.35 and +0.35 V among them, the convert bench at ff_cold took
# 13.2 of its 15 minutes on a slow host (CI run of bc83dfd), and neither of
# those two gave the worst error at any corner in that run.
namespace eval convert_bench {
    variable inputs {-0.59 -0.12 0.0004 0.12 0.59}
    variable chunks {{0 1 2} {3 4}}
}

# ----------------------------------------------------------------------------
# Agreement with the model
# ----------------------------------------------------------------------------
# The model's parameters come from this run's own bit-cycle trace: each
# set's residues at the strobes, against the residue it held and its
# decision, give its capacitor ratios and offset (model_fit.tcl). The
# strobes read settled residues and the transistor runs have no noise, so
# the model settles fully and runs noiseless here. A cycle whose residue
# lies more than 20 mV off the first fit (a residue that moved after it had
# settled, or a frame that left the range) is printed as a residue jump and
# left out of the second fit. The model then converts the same inputs with
# nominal weights.
namespace eval convert_bench {
    variable jump_limit 0.02
}

# rows of each set's fit, {held sign 1 residue label}
proc convert_bench::trace_rows {report} {
    set frames [dict create]
    foreach {line bits vin k residue decision} [regexp -all -inline -line \
            {^trace bits (\d+) vin (\S+) bit (\d+)\s+t \S+ us residue\s+(\S+) mV d (\d)} $report] {
        dict set frames "$bits $vin" $k [list [expr {$residue * 1e-3}] $decision]
    }
    if {[dict size $frames] == 0} {
        error "no bit cycles in the trace"
    }
    set rows_a {}
    set rows_b {}
    dict for {frame strobes} $frames {
        for {set k 1} {[dict exists $strobes [expr {$k + 1}]]} {incr k} {
            lassign [dict get $strobes $k] held decision
            set next [lindex [dict get $strobes [expr {$k + 1}]] 0]
            set row [list $held [expr {$decision ? 1.0 : -1.0}] 1.0 $next "bits [lindex $frame 0] vin [lindex $frame 1] bit $k"]
            # bit k is applied by set A when k is even
            if {$k % 2 == 0} {
                lappend rows_a $row
            } else {
                lappend rows_b $row
            }
        }
    }
    return [list $rows_a $rows_b]
}

# Coefficients of one set, and the lines of the cycles left out. The first
# fit takes the cycles inside the residue range of 0.7 V; each of three
# passes then keeps the cycles within the limit of the last fit.
proc convert_bench::set_fit {rows name} {
    variable jump_limit
    set kept [lmap row $rows {
        lassign $row held sign one next
        expr {abs($held) <= 0.7 && abs($next) <= 0.7 ? [lrange $row 0 3] : [continue]}
    }]
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [model_fit::least_squares $kept] slope sign_term constant
        set kept {}
        set jumps {}
        foreach row $rows {
            lassign $row held sign one next label
            set expected [expr {$slope * $held + $sign_term * $sign + $constant}]
            if {abs($next - $expected) > $jump_limit} {
                lappend jumps [format "residue_jump set %s %s held %+.4f V next %+.4f V fit %+.4f V" \
                                   $name $label $held $next $expected]
            } else {
                lappend kept [lrange $row 0 3]
            }
        }
    }
    if {[llength $kept] < 0.8 * [llength $rows]} {
        error "set $name: [llength $jumps] of [llength $rows] cycles lie off the fit"
    }
    return [list [model_fit::least_squares $kept] $jumps]
}

proc convert_bench::trace_parameters {report path} {
    lassign [trace_rows $report] rows_a rows_b
    lassign [set_fit $rows_a A] fit_a jumps_a
    lassign [set_fit $rows_b B] fit_b jumps_b
    set parameters [model_fit::assemble $fit_a $fit_b 1e3 1.0 605.0 0.0]
    model_fit::write $parameters $path
    return [list $path [concat $jumps_a $jumps_b]]
}

proc convert_bench::agreement {root report} {
    set image [file join $root build model agree_tb.vvp]
    if {![file exists $image]} {
        error "$image is missing: run make build"
    }
    set folder [runs::require SIGNOFF_DIR]
    lassign [trace_parameters $report [file join $folder agree_params.txt]] parameters jumps
    set transistor [dict create]
    set inputs {}
    foreach {line bits vin code} [regexp -all -inline -line \
            {^convert_code bits (\d+) vin (\S+) code (\d+) ideal} $report] {
        dict set transistor "$bits $vin" $code
        lappend inputs "$bits $vin"
    }
    if {[llength $inputs] == 0} {
        error "no transistor codes to compare"
    }
    set path [file join $folder agree_inputs.txt]
    set handle [open $path w]
    puts $handle [join $inputs \n]
    close $handle
    set log [exec vvp -n $image +inputs=$path +model_params=$parameters +model_seed=1 2>@1]
    set lines {}
    set worst 0
    set count 0
    foreach {line bits vin code} [regexp -all -inline -line \
            {^agree_code bits (\d+) vin (\S+) code (\d+)$} $log] {
        set key "$bits $vin"
        if {![dict exists $transistor $key]} {
            error "the model converted an input the transistors did not: $key"
        }
        set difference [expr {$code - [dict get $transistor $key]}]
        set worst [expr {max($worst, abs($difference))}]
        lappend lines [format "agree bits %d vin %s model %d transistors %d difference %+d" \
                           $bits $vin $code [dict get $transistor $key] $difference]
        incr count
    }
    if {$count != [llength $inputs]} {
        error "the model gave $count codes for [llength $inputs] inputs"
    }
    lappend lines {*}$jumps "residue_jumps = [llength $jumps]" "agree_lsb = $worst"
    return [join $lines \n]
}

proc convert_bench::main {} {
    variable inputs
    variable chunks
    runs::announce [expr {2 * [llength $chunks]}]
    set root [pwd]
    set decks {}
    foreach {bits fast} {8 1 10 0} {
        foreach chunk $chunks {
            set settings [dict create fastmode $fast nframes [llength $chunk]]
            set k 0
            foreach index $chunk {
                dict set settings vin$k [lindex $inputs $index]
                incr k
            }
            lappend decks convert_${bits}_[lindex $chunk 0] [runs::deck $root convert $settings]
        }
    }
    set report [convert::report [lmap run [runs::run_all $decks 4] {results $run}]]
    puts $report
    puts [agreement $root $report]
}

if {[info script] eq $::argv0} {
    if {[catch convert_bench::main message]} {
        puts stderr "convert_bench: $message"
        exit 1
    }
}

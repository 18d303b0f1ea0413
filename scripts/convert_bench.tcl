#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# convert_bench.tcl    Runs the convert deck in both modes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] convert_post.tcl]
source [file join [file dirname [info script]] model_bench.tcl]

namespace eval convert_bench {}

# log text and table of one run folder
proc convert_bench::results {run} {
    return [list [runs::log $run] [convert::read_table [file join $run convert.dat]]]
}

# the seven inputs of each mode, in two runs of four and three frames, and
# the model's characterisation, up to four runs at a time (bench_runs.tcl)
namespace eval convert_bench {
    variable inputs {-0.59 -0.35 -0.12 0.0004 0.12 0.35 0.59}
    variable chunks {{0 1 2 3} {4 5 6}}
}

# ----------------------------------------------------------------------------
# Agreement with the model
# ----------------------------------------------------------------------------
# The model bench's characterisation decks run beside the convert decks, on
# the same corner, and the model then converts the same inputs with nominal
# weights. The transistor runs have no noise, so neither has the model here.
proc convert_bench::agreement {root folders report} {
    set image [file join $root build model agree_tb.vvp]
    if {![file exists $image]} {
        error "$image is missing: run make build"
    }
    set parameters [model_bench::fit $folders agree_params.txt off]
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
    set path [file join [runs::require SIGNOFF_DIR] agree_inputs.txt]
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
    lappend lines "agree_lsb = $worst"
    return [join $lines \n]
}

proc convert_bench::main {} {
    variable inputs
    variable chunks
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
    set folders [runs::run_all [concat $decks [model_bench::decks $root]] 4]
    set converts [lrange $folders 0 [expr {[llength $decks] / 2 - 1}]]
    set report [convert::report [lmap run $converts {results $run}]]
    puts $report
    puts [agreement $root [lrange $folders [expr {[llength $decks] / 2}] end] $report]
}

if {[info script] eq $::argv0} {
    if {[catch convert_bench::main message]} {
        puts stderr "convert_bench: $message"
        exit 1
    }
}

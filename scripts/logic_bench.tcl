#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_bench.tcl    Controller bench and reset test in Icarus
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # one mismatch draw of 1 % per unit; the OTA gain is held at its
    # zero-output value so that the model's true weights are exact
    variable mismatch_seed 1
    variable unit_sigma    0.01
    variable noise_seed    1
}

# ----------------------------------------------------------------------------
# Output of the simulations
# ----------------------------------------------------------------------------
# failures from the bench's summary line, which must agree with its check lines
proc logic_bench::bench_failures {text} {
    set found [regexp -all -line -inline \
        {^summary conversions = (\d+) checks = (\d+) failures = (\d+)$} $text]
    if {[llength $found] != 4} {
        error "expected one bench summary line, found [expr {[llength $found] / 4}]"
    }
    lassign $found -> conversions checks failures
    if {$conversions == 0 || $checks == 0} {
        error "bench summary counts no conversion or no check"
    }
    set passed [llength [regexp -all -line -inline {^check \S+ pass$} $text]]
    set failed [llength [regexp -all -line -inline {^check \S+ FAIL\M.*$} $text]]
    if {$passed + $failed != $checks || $failed != $failures} {
        error "bench summary ($checks checks, $failures failures) disagrees with\
               $passed passed and $failed failed check lines"
    }
    return $failures
}

# unknown outputs from the reset test's summary line
proc logic_bench::reset_unknown {text} {
    set found [regexp -all -line -inline \
        {^reset samples = (\d+) unknown = (\d+) eocs = (\d+)$} $text]
    if {[llength $found] != 4} {
        error "expected one reset summary line, found [expr {[llength $found] / 4}]"
    }
    lassign $found -> samples unknown eocs
    if {$samples == 0 || $eocs == 0} {
        error "reset test sampled nothing or saw no conversion"
    }
    return $unknown
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc logic_bench::compile {directory name bench} {
    variable root
    set image [file join $directory $name.vvp]
    set log   [file join $directory $name.compile.log]
    if {[catch {
        exec iverilog -g2012 -I [file join $root rtl] -o $image \
            [file join $root rtl anorad_ctrl.sv] \
            [file join $root model anorad_model.sv] \
            [file join $root tests logic $bench] >& $log
    } message]} {
        error "iverilog failed on $bench (see $log): $message"
    }
    return $image
}

proc logic_bench::simulate {directory image params} {
    variable noise_seed
    set log [file join $directory [file rootname [file tail $image]].log]
    set status [catch {
        exec vvp -n $image +model_params=$params +model_seed=$noise_seed 2>@1
    } output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "simulation of [file tail $image] failed (see $log)"
    }
    return $output
}

proc logic_bench::run {directory} {
    variable mismatch_seed
    variable unit_sigma

    file mkdir $directory
    set params [model_params::mismatch [model_params::nominal] $mismatch_seed $unit_sigma]
    dict set params gain_swing [dict get $params gain_zero]
    set path [model_params::write [file join $directory logic.params] $params]

    set bench [compile $directory logic logic_tb.sv]
    set reset [compile $directory reset reset_tb.sv]
    set failures [bench_failures [simulate $directory $bench $path]]
    set unknown  [reset_unknown  [simulate $directory $reset $path]]
    return [list $failures $unknown]
}

if {[info script] eq $::argv0} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $logic_bench::root build logic]
    }
    if {[catch {logic_bench::run $directory} result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    lassign $result failures unknown
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

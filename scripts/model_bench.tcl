#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_bench.tcl    Characterises the stage, then DNL and SNDR on the model
# ----------------------------------------------------------------------------

# Signoff runs this once for each corner and sample. The stage is
# characterised on this sample's netlist, the parameters go into this run's
# own folder, and the calibration, the ramp and the sine then run through
# the controller and the model in Icarus.

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] density.tcl]

namespace eval model_bench {
    variable tcyc 625e-9

    # DC paths of the noise deck, placed inside the stage
    variable dc_paths {
        rdc_fbp outp sum_p 10g noisy=0
        rdc_fbn outn sum_n 10g noisy=0
        rdc_cmp sum_p vcmi 1g noisy=0
        rdc_cmn sum_n vcmi 1g noisy=0
        bdc_cm  dc_cm vssa v = 0.4 + 100*((v(outp) + v(outn))/2 - v(vcm))
        rdc_cm  dc_cm xota_cmctl 1g noisy=0
    }
}

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
# the netlist with the noise deck's DC paths inside the stage
proc model_bench::noise_netlist {} {
    variable dc_paths
    return [runs::inside_stage $dc_paths noise_netlist.spice]
}

# The settle deck's 10-bit run on the model's own frames: inputs and forced
# decisions of frames 0 to 4 from model_fit.tcl, in place of the deck's; a
# frame's decisions d2, d3 and d0 are the deck's code 4*d2 + 2*d3 + d0.
proc model_bench::settle_deck {root} {
    variable tcyc
    set settings [dict create run 2 tcyc $tcyc fastbit 0 trace 1 \
        nframes [llength $model_fit::inputs]]
    foreach vin $model_fit::inputs forced $model_fit::decisions k {0 1 2 3 4} {
        lassign $forced d2 d3 d0
        dict set settings vin$k $vin
        dict set settings fd$k [expr {4*$d2 + 2*$d3 + $d0}]
    }
    return [runs::deck $root settle $settings]
}

proc model_bench::decks {root} {
    set decks [list settle [settle_deck $root]]
    set patched [noise_netlist]
    foreach phase {0 1} {
        lappend decks noise_$phase [runs::on_netlist \
            [runs::deck $root noise [dict create in_phase $phase]] $patched]
    }
    return $decks
}

# parameters from the three decks' folders, written into the bench's folder
proc model_bench::characterise {root} {
    variable tcyc
    lassign [runs::run_all [decks $root] 3] settle noise_0 noise_1
    set frame [expr {4 * $tcyc}]
    set start [expr {$frame * max(2, ceil(4e-6 / $frame))}]
    set points [model_fit::read_trace [file join $settle settle.dat]]
    set noise_text "[runs::log $noise_0]\n[runs::log $noise_1]"
    set path [file join [runs::require SIGNOFF_DIR] model_params.txt]
    model_fit::write [model_fit::parameters $points $start $tcyc $noise_text] $path
    return $path
}

# ----------------------------------------------------------------------------
# Calibration, sine and ramp
# ----------------------------------------------------------------------------
# Icarus runs the calibration and the sine through the controller and the
# model; the ramp's 1.25 million conversions run through the model's fast
# path in Verilator, which Icarus takes minutes for. Both are built by
# `make build`.
proc model_bench::converter {root parameters} {
    set folder [runs::require SIGNOFF_DIR]
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed [expr {$::env(SIGNOFF_SEED) + 1}]
    }
    set image [file join $root build model model_tb.vvp]
    set ramp [file join $root build model obj ramp]
    foreach built [list $image $ramp] {
        if {![file exists $built]} {
            error "$built is missing: run make build"
        }
    }
    set here [pwd]
    cd $folder
    set status [catch {
        set log [exec vvp -n $image +model_params=$parameters +model_seed=$seed 2>@1]
        append log \n [exec $ramp +weights=weights.txt +model_params=$parameters \
                           +model_seed=[expr {$seed + 1000}] 2>@1]
    } message]
    cd $here
    if {$status} {
        error "the model's simulation failed: $message"
    }
    if {![regexp {model_code_mismatches = (\d+)} $log -> mismatches]} {
        error "the calibration and sine run printed no summary"
    }
    if {$mismatches != 0} {
        error "$mismatches sine codes differ from the ramp's code formula"
    }
    return $log
}

proc model_bench::main {} {
    runs::announce 3
    set root [pwd]
    set folder [runs::require SIGNOFF_DIR]
    set parameters [characterise $root]
    set log [converter $root $parameters]
    puts [string trim $log]
    puts [density::measure [file join $folder ramp_codes.txt] 10 1024]
    puts [spectrum::measure [file join $folder sine_codes.txt] 10]
}

if {[info script] eq $::argv0} {
    if {[catch model_bench::main message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}

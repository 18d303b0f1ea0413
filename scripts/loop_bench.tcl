#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop_bench.tcl    Runs the loop deck's six configurations
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench_runs.tcl]
source [file join [file dirname [info script]] loop_post.tcl]

namespace eval loop_bench {
    # DC paths of the loop deck, placed inside the stage (loop.spice, Method):
    # each closes at DC through 1 GH and is open at the sweeps' frequencies
    variable dc_paths {
        rdc_fbp outp dc_fbp 10g
        ldc_fbp dc_fbp sum_p 1e9
        rdc_fbn outn dc_fbn 10g
        ldc_fbn dc_fbn sum_n 1e9
        bdc_ret dc_ret vssa v = v(vcmi) - (v(vcm) - v(vcmi))/10
        rdc_cmp sum_p dc_rtp 1g
        ldc_cmp dc_rtp dc_ret 1e9
        rdc_cmn sum_n dc_rtn 1g
        ldc_cmn dc_rtn dc_ret 1e9
        bdc_cm  dc_cm vssa v = 0.4 + 100*((v(outp) + v(outn))/2 - v(vcm))
        rdc_cm  dc_cm dc_cml 1g
        ldc_cm  dc_cml xota_cmctl 1e9
    }
}

proc loop_bench::main {} {
    variable dc_paths
    runs::announce 6
    set root [pwd]
    set patched [runs::inside_stage $dc_paths loop_netlist.spice]
    set decks {}
    for {set run 0} {$run < 6} {incr run} {
        lappend decks loop_$run [runs::on_netlist [runs::deck $root loop \
            [dict create run $run config [expr {$run % 3}] fastbit [expr {$run / 3}]]] $patched]
    }
    set lines {}
    set run 0
    foreach folder [runs::run_all $decks 3] {
        lappend lines [runs::log $folder]
        lappend lines {*}[loop::sweep_lines [file join $folder loop_diff.dat] $run diff]
        lappend lines {*}[loop::sweep_lines [file join $folder loop_cm.dat] $run cm]
        incr run
    }
    puts [loop::report [join $lines \n]]
}

if {[info script] eq $::argv0} {
    if {[catch loop_bench::main message]} {
        puts stderr "loop_bench: $message"
        exit 1
    }
}

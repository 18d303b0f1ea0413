#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_bench.tcl    Runs the controller through the OpenROAD flow
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] flow_post.tcl]

namespace eval flow_bench {
    variable sources {flow/config.mk flow/constraint.sdc flow/corner_report.tcl}
    variable rtl     {rtl/anorad_ctrl.sv rtl/anorad_weights.svh}
    variable results {sky130hd anorad_ctrl base}
}

proc flow_bench::run_folder {root} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    }
    return [file join $root build flow]
}

proc flow_bench::main {} {
    variable sources
    variable rtl
    variable results
    set root [pwd]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set to a folder"
        }
    }

    # fresh run folder
    set run [run_folder $root]
    file delete -force $run
    file mkdir [file join $run rtl]
    foreach path $sources {
        file copy [file join $root $path] $run
    }
    foreach path $rtl {
        file copy [file join $root $path] [file join $run rtl]
    }

    # Yosys's abc hangs when TERM is unset and TMPDIR is long, as it can be
    # under signoff, so the flow gets a short TMPDIR.
    set ::env(TMPDIR) /tmp
    set log [file join $run flow.log]
    set start [clock seconds]
    set status [catch {
        exec -ignorestderr make -C $run -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $run config.mk] WORK_HOME=$run finish \
            >& $log < /dev/null
    } message]
    set seconds [expr {[clock seconds] - $start}]
    if {$status} {
        error "flow failed after $seconds s (log $log): $message"
    }

    # reports
    set logs    [file join $run logs {*}$results]
    set reports [file join $run reports {*}$results]
    set gds     [file join $run results {*}$results 6_final.gds]
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "no routed layout $gds"
    }
    set route   [flow::route_counts [flow::read_file [file join $logs 5_2_route.log]]]
    set corners [flow::corner_report [flow::read_file [file join $reports 6_corners.rpt]]]
    puts "flow run folder: $run"
    puts [flow::report $route $corners $seconds]
}

if {[info script] eq $::argv0} {
    if {[catch flow_bench::main message]} {
        puts stderr "flow_bench: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop_post.tcl    Phase margins from the loop bench's tone responses
# ----------------------------------------------------------------------------

namespace eval loop {
    variable charge     10e-15
    variable amplitude  160e-9
    variable base       6e6
    variable cm_scale   4.0
    variable pi         3.14159265358979
    variable vcm        0.8
}

proc loop::parse {text} {
    set steps [dict create]
    set tones [dict create]
    set bias [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "loop_bias*" $line]} {
            if {[scan $line "loop_bias run %d config %d fast %d out_cm %g out_diff %g sum_cm %g%s" \
                     run config fast out_cm out_diff sum_cm rest] != 6} {
                error "unparsed line: $line"
            }
            dict set bias $run [list $out_cm $sum_cm]
        } elseif {[string match "loop_step*" $line]} {
            if {[scan $line "loop_step run %d config %d fast %d before %g after %g%s" \
                     run config fast before after rest] != 5} {
                error "unparsed line: $line"
            }
            dict set steps $run [list $config $fast $before $after]
        } elseif {[string match "loop_tone*" $line]} {
            if {[scan $line "loop_tone run %d kind %s freq %g sin %g cos %g%s" \
                     run kind freq in_phase quadrature rest] != 5} {
                error "unparsed line: $line"
            }
            dict lappend tones $run,$kind [list $freq $in_phase $quadrature]
        }
    }
    return [list $steps $tones $bias]
}

# complex numbers as {re im}
proc loop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0.0} {
        error "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

proc loop::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc loop::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc loop::cangle {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $loop::pi}]
}

# response phasor per unit injected current
proc loop::response {freq in_phase quadrature scale} {
    variable amplitude
    variable base
    set current [expr {$scale * $amplitude * $freq / $base}]
    return [list [expr {2.0*$in_phase/$current}] [expr {2.0*$quadrature/$current}]]
}

# crossover of |T| = 1, interpolated in log frequency; margin = 180 + arg T.
# Returns the margin and the crossover frequency.
proc loop::margin {points} {
    set previous {}
    foreach point $points {
        lassign $point freq gain
        set magnitude [cabs $gain]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous f0 m0 a0
            set a1 [cangle $gain]
            while {$a1 - $a0 > 180.0} { set a1 [expr {$a1 - 360.0}] }
            while {$a0 - $a1 > 180.0} { set a1 [expr {$a1 + 360.0}] }
            set x [expr {log($m0) / (log($m0) - log($magnitude))}]
            set angle [expr {$a0 + $x*($a1 - $a0)}]
            set margin [expr {180.0 + $angle}]
            while {$margin > 180.0} { set margin [expr {$margin - 360.0}] }
            set crossover [expr {$f0 * pow($freq / $f0, $x)}]
            return [list $margin $crossover]
        }
        set previous [list $freq $magnitude [cangle $gain]]
    }
    error "no crossover between the tones"
}

proc loop::differential {step tones} {
    variable charge
    variable pi
    lassign $step config fast before after
    set k [expr {($after - $before) / $charge}]
    if {$k >= 0.0} {
        error "charge step of the wrong sign or missing"
    }
    set points {}
    foreach tone $tones {
        lassign $tone freq in_phase quadrature
        set w [expr {2.0*$pi*$freq}]
        set measured [response $freq $in_phase $quadrature 1.0]
        set ideal [list 0.0 [expr {-$k/$w}]]
        lappend points [list $freq [cdiv $measured [csub $ideal $measured]]]
    }
    return [margin $points]
}

proc loop::common {tones} {
    variable cm_scale
    variable pi
    set last [lindex $tones end]
    lassign $last freq in_phase quadrature
    set top [response $freq $in_phase $quadrature $cm_scale]
    if {[lindex $top 1] >= 0.0} {
        error "highest common-mode tone is not capacitive"
    }
    set capacitance [expr {-1.0 / (2.0*$pi*$freq*[lindex $top 1])}]
    set points {}
    foreach tone $tones {
        lassign $tone freq in_phase quadrature
        set measured [response $freq $in_phase $quadrature $cm_scale]
        set load [list 0.0 [expr {-1.0/(2.0*$pi*$freq*$capacitance)}]]
        set ratio [cdiv $load $measured]
        lappend points [list $freq [list [expr {[lindex $ratio 0] - 1.0}] [lindex $ratio 1]]]
    }
    return [margin $points]
}

proc loop::report {text} {
    variable vcm
    lassign [parse $text] steps tones bias
    set lines {}
    set worst [dict create 0 {} 1 {}]
    set common {}
    for {set run 0} {$run < 6} {incr run} {
        foreach key [list $run $run,diff $run,cm $run] source {steps tones tones bias} {
            if {![dict exists [set $source] $key]} {
                error "missing results of run $run"
            }
        }
        set step [dict get $steps $run]
        lassign $step config fast
        lassign [differential $step [dict get $tones $run,diff]] pm pm_freq
        lassign [common [dict get $tones $run,cm]] cm cm_freq
        lappend lines [format "pm_config%d_fast%d_deg = %.2f" $config $fast $pm]
        lappend lines [format "loop crossover config %d fast %d differential %.1f MHz" \
                           $config $fast [expr {$pm_freq / 1e6}]]
        lappend lines [format "cm_config%d_fast%d_deg = %.2f" $config $fast $cm]
        lappend lines [format "loop crossover config %d fast %d common mode %.1f MHz" \
                           $config $fast [expr {$cm_freq / 1e6}]]
        dict lappend worst $fast $pm
        lappend common $cm
    }
    # common-mode error of the output before the tones
    set cm_error 0.0
    dict for {run values} $bias {
        lassign $values out_cm sum_cm
        set cm_error [expr {max($cm_error, abs($out_cm - $vcm))}]
    }
    lappend lines [format "out_cm_error_mv = %.1f" [expr {1000.0*$cm_error}]]
    lappend lines [format "pm_10b_deg = %.2f" [tcl::mathfunc::min {*}[dict get $worst 0]]]
    lappend lines [format "pm_fast_deg = %.2f" [tcl::mathfunc::min {*}[dict get $worst 1]]]
    lappend lines [format "cm_pm_deg = %.2f" [tcl::mathfunc::min {*}$common]]
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    source [file join [file dirname [info script]] bench_log.tcl]
    bench_log_main loop_post loop::report
}

#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop_post.tcl    Phase margins from the loop bench's .ac responses
# ----------------------------------------------------------------------------

namespace eval loop {
    variable pi         3.14159265358979
    # the lowest differential point must be this close to a capacitance
    variable capacitive 0.05
}

proc loop::parse {text} {
    set responses [dict create]
    set bias [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "loop_bias*" $line]} {
            if {[scan $line "loop_bias run %d config %d fast %d out_cm %g out_diff %g sum_cm %g vcm %g vcmi %g%s" \
                     run config fast out_cm out_diff sum_cm vcm vcmi rest] != 8} {
                error "unparsed line: $line"
            }
            dict set bias $run [list $config $fast $out_cm $out_diff $sum_cm $vcm $vcmi]
        } elseif {[string match "loop_ac*" $line]} {
            if {[scan $line "loop_ac run %d kind %s freq %g re %g im %g%s" \
                     run kind freq re im rest] != 5} {
                error "unparsed line: $line"
            }
            if {$kind ni {diff cm}} {
                error "unknown kind in line: $line"
            }
            dict lappend responses $run,$kind [list $freq [list $re $im]]
        }
    }
    return [list $responses $bias]
}

# A sweep that the loop deck wrote with wrdata (frequency, real and
# imaginary part under a header) as the report's loop_ac lines.
proc loop::sweep_lines {path run kind} {
    if {![file exists $path]} {
        error "no sweep file $path"
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength [lindex $rows 0]] != 3 || [lindex $rows 0 0] ne "frequency"} {
        error "$path has no header of frequency and one complex vector"
    }
    set lines {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 3 || ![string is double -strict [lindex $row 0]] ||
            ![string is double -strict [lindex $row 1]] || ![string is double -strict [lindex $row 2]]} {
            error "unparsed row in $path: $row"
        }
        lassign $row freq re im
        lappend lines "loop_ac run $run kind $kind freq $freq re $re im $im"
    }
    if {[llength $lines] < 2} {
        error "$path holds fewer than two points"
    }
    return $lines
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
    error "no crossover between the points"
}

# points ascending in frequency
proc loop::ascending {points} {
    if {[llength $points] < 2} {
        error "fewer than two points"
    }
    set previous 0.0
    foreach point $points {
        set freq [lindex $point 0]
        if {$freq <= $previous} {
            error "points not ascending in frequency at $freq Hz"
        }
        set previous $freq
    }
}

# Differential loop from H = vd/i per unit current: the lowest point, far
# below crossover, gives the ideal k/(j w); T = H/(Hinf - H).
proc loop::differential {points} {
    variable pi
    variable capacitive
    ascending $points
    lassign [lindex $points 0] freq low
    lassign $low re im
    set w [expr {2.0*$pi*$freq}]
    set k [expr {-$w*$im}]
    if {$k >= 0.0} {
        error "low-frequency response of the wrong sign or missing"
    }
    if {abs($re) > $capacitive*abs($im)} {
        error "the lowest point, [format %g $freq] Hz, is not capacitive"
    }
    set loop_points {}
    foreach point $points {
        lassign $point freq measured
        set w [expr {2.0*$pi*$freq}]
        set ideal [list 0.0 [expr {-$k/$w}]]
        lappend loop_points [list $freq [cdiv $measured [csub $ideal $measured]]]
    }
    return [margin $loop_points]
}

# Common-mode loop from Hcm = Zcm/(1 + Tcm) per unit current into each
# output, with Zcm a capacitance from the highest point.
proc loop::common {points} {
    variable pi
    ascending $points
    lassign [lindex $points end] freq top
    if {[lindex $top 1] >= 0.0} {
        error "highest common-mode point is not capacitive"
    }
    set capacitance [expr {-1.0 / (2.0*$pi*$freq*[lindex $top 1])}]
    set loop_points {}
    foreach point $points {
        lassign $point freq measured
        set load [list 0.0 [expr {-1.0/(2.0*$pi*$freq*$capacitance)}]]
        set ratio [cdiv $load $measured]
        lappend loop_points [list $freq [list [expr {[lindex $ratio 0] - 1.0}] [lindex $ratio 1]]]
    }
    return [margin $loop_points]
}

proc loop::report {text} {
    lassign [parse $text] responses bias
    set lines {}
    set worst [dict create 0 {} 1 {}]
    set common {}
    for {set run 0} {$run < 6} {incr run} {
        foreach key [list $run $run,diff $run,cm] source {bias responses responses} {
            if {![dict exists [set $source] $key]} {
                error "missing results of run $run"
            }
        }
        lassign [dict get $bias $run] config fast out_cm out_diff sum_cm vcm vcmi
        if {$config != $run % 3 || $fast != $run / 3} {
            error "run $run measured configuration $config at fast $fast"
        }
        lassign [differential [dict get $responses $run,diff]] pm pm_freq
        lassign [common [dict get $responses $run,cm]] cm cm_freq
        lappend lines [format "pm_config%d_fast%d_deg = %.2f" $config $fast $pm]
        lappend lines [format "loop crossover config %d fast %d differential %.1f MHz" \
                           $config $fast [expr {$pm_freq / 1e6}]]
        lappend lines [format "cm_config%d_fast%d_deg = %.2f" $config $fast $cm]
        lappend lines [format "loop crossover config %d fast %d common mode %.1f MHz" \
                           $config $fast [expr {$cm_freq / 1e6}]]
        lappend lines [format "loop operating point config %d fast %d: outputs %+.1f mV from vcm, %+.1f mV apart, summing nodes %+.1f mV from vcmi" \
                           $config $fast [expr {1e3*($out_cm - $vcm)}] [expr {1e3*$out_diff}] \
                           [expr {1e3*($sum_cm - $vcmi)}]]
        dict lappend worst $fast $pm
        lappend common $cm
    }
    lappend lines [format "pm_10b_deg = %.2f" [tcl::mathfunc::min {*}[dict get $worst 0]]]
    lappend lines [format "pm_fast_deg = %.2f" [tcl::mathfunc::min {*}[dict get $worst 1]]]
    lappend lines [format "cm_pm_deg = %.2f" [tcl::mathfunc::min {*}$common]]
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    source [file join [file dirname [info script]] bench_log.tcl]
    bench_log_main loop_post loop::report
}

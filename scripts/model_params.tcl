# ----------------------------------------------------------------------------
# model_params.tcl    Parameter files for the stage model
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval model_params {
    variable unit_ff 9.2
    variable units   {c1 43 c2 43 c3 3}

    # every name the model reads, in its order
    variable names {
        a_c1_ff a_c2_ff a_c3_ff b_c1_ff b_c2_ff b_c3_ff cp_ff
        gain_zero gain_swing swing_v limit_v offset_mv threshold_mv
        slew_10b_v_per_us tau_10b_ns phase_10b_ns
        slew_fast_v_per_us tau_fast_ns phase_fast_ns
        noise_uv
    }
}

# ----------------------------------------------------------------------------
# Typical stage from the architecture's budgets
# ----------------------------------------------------------------------------
proc model_params::nominal {} {
    variable unit_ff
    variable units
    set params [dict create]
    foreach set {a b} {
        foreach {capacitor count} $units {
            dict set params ${set}_${capacitor}_ff [expr {$count * $unit_ff}]
        }
    }
    dict set params cp_ff              250.0
    dict set params gain_zero          2000.0
    dict set params gain_swing         1000.0
    dict set params swing_v            0.62
    dict set params limit_v            1.2
    dict set params offset_mv          0.0
    dict set params threshold_mv       0.0
    dict set params slew_10b_v_per_us  27.0
    dict set params tau_10b_ns         25.0
    dict set params phase_10b_ns       600.0
    dict set params slew_fast_v_per_us 80.0
    dict set params tau_fast_ns        12.0
    dict set params phase_fast_ns      225.0
    dict set params noise_uv           250.0
    return $params
}

# ----------------------------------------------------------------------------
# Capacitor mismatch
# ----------------------------------------------------------------------------
# Park-Miller generator, so that a seed gives the same draw on every host
proc model_params::uniform {stateName} {
    upvar 1 $stateName state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

proc model_params::gaussian {stateName} {
    upvar 1 $stateName state
    set first  [uniform state]
    set second [uniform state]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

# each unit drawn on its own, sigma relative to the unit
proc model_params::mismatch {params seed sigma} {
    variable unit_ff
    variable units
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "seed must be an integer from 1 to 2147483646, got '$seed'"
    }
    if {![string is double -strict $sigma] || $sigma < 0.0 || $sigma >= 0.2} {
        error "unit sigma must be from 0 to 0.2, got '$sigma'"
    }
    set state $seed
    foreach set {a b} {
        foreach {capacitor count} $units {
            set total 0.0
            for {set i 0} {$i < $count} {incr i} {
                set total [expr {$total + $unit_ff * (1.0 + $sigma * [gaussian state])}]
            }
            dict set params ${set}_${capacitor}_ff $total
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------
proc model_params::text {params} {
    variable names
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "unknown model parameter '$name'"
        }
    }
    set lines {}
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model parameter '$name' is missing"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value]} {
            error "model parameter '$name' is not a number: '$value'"
        }
        lappend lines [format "%-20s %.10g" $name $value]
    }
    return [join $lines \n]\n
}

proc model_params::write {path params} {
    set content [text $params]
    set handle [open $path w]
    puts -nonewline $handle $content
    close $handle
    return $path
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: model_params.tcl OUTPUT.params"
        exit 2
    }
    model_params::write [lindex $argv 0] [model_params::nominal]
}

# ----------------------------------------------------------------------------
# model_fit.tcl    Model parameters from the stage's characterisation runs
# ----------------------------------------------------------------------------

# The settle deck's 10-bit run (frames of forced decisions) gives the
# residue at every clock edge and the waveform of each phase; the noise
# deck gives the sampled noise. The model's residue is
#
#   V' = [(C1 + C2) V - s C1 VR + (C1 + C2 + C3) Vos] / (C2 + C3)
#
# so a straight fit of each set's residues against the held value and the
# decision's sign gives C1/(C2 + C3) and (C1 + C2)/(C2 + C3), and with C2
# held at its drawn 43 units the three capacitors. The OTA's finite gain
# and the summing node's parasitic stay inside these effective values, so
# the model takes cp_ff as 0 and the OTA gain as 1e9.

namespace eval model_fit {
    variable reference 0.6
    variable unit_ff   9.2
    variable c2_units  43
    variable gain      1.869
    variable boltzmann 1.380649e-23
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# residue table of a wrdata file: list of {time value}
proc model_fit::read_trace {path} {
    set handle [open $path]
    gets $handle header
    if {[llength $header] < 2} {
        close $handle
        error "$path has no header"
    }
    set points {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "unparsed line in $path: $line"
        }
        lappend points $line
    }
    close $handle
    if {[llength $points] < 100} {
        error "$path holds [llength $points] points"
    }
    return $points
}

# value at time t by linear interpolation, from index hint on
proc model_fit::at {points t} {
    set low 0
    set high [expr {[llength $points] - 1}]
    if {$t < [lindex $points 0 0] || $t > [lindex $points end 0]} {
        error "time $t outside the trace"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] t0 v0
    lassign [lindex $points $high] t1 v1
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------
# coefficients of y = sum_j a_j x_j over rows {x_1 .. x_n y}, normal equations
proc model_fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} {
        error "[llength $rows] rows for $n coefficients"
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$j) $sum
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            if {abs($matrix($k,$i)) > abs($matrix($pivot,$i))} {
                set pivot $k
            }
        }
        if {abs($matrix($pivot,$i)) < 1e-15} {
            error "the fit is singular"
        }
        for {set j 0} {$j <= $n} {incr j} {
            lassign [list $matrix($i,$j) $matrix($pivot,$j)] matrix($pivot,$j) matrix($i,$j)
        }
        for {set k 0} {$k < $n} {incr k} {
            if {$k == $i} {
                continue
            }
            set factor [expr {$matrix($k,$i) / $matrix($i,$i)}]
            for {set j $i} {$j <= $n} {incr j} {
                set matrix($k,$j) [expr {$matrix($k,$j) - $factor * $matrix($i,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$matrix($i,$n) / $matrix($i,$i)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Residues of the forced frames
# ----------------------------------------------------------------------------
# Frame k of the settle deck's 10-bit run: set B amplifies in cycle 0 (the
# last residue of frame k-1), set A samples the input and transfers it in
# cycle 1, B amplifies in cycle 2 and A in cycle 3. Frames before frame 0
# convert the first input with every decision 1. The model bench's frames
# give each set held values near zero with both decisions as well as near
# full scale, so that the slope and the reference term of the fit do not
# move together; the largest residue is 0.597 V.
namespace eval model_fit {
    variable inputs    {0.59 0.02 -0.02 0.31 -0.31}
    variable decisions {{1 1 1} {0 1 1} {1 0 0} {1 0 1} {0 1 0}}
}

# residue at the end of every cycle from the frame before frame 0 to
# cycle 0 of the frame after the last: dict cycle_index -> value, index 0
# being cycle 0 of frame -1
proc model_fit::edges {points start tcyc frames} {
    set values {}
    for {set index 0} {$index <= 4 * ($frames + 1)} {incr index} {
        set t [expr {$start + ($index - 4) * $tcyc + $tcyc - 1e-9}]
        lappend values [at $points $t]
    }
    return $values
}

# rows for each set's fit: {held sign 1 residue}
proc model_fit::residue_rows {values} {
    variable inputs
    variable decisions
    set rows_a {}
    set rows_b {}
    set transfer {}
    set frames [llength $inputs]
    # frame -1: input 0, decisions 1
    set frame_list [concat [list [list [lindex $inputs 0] {1 1 1}]] \
        [lmap vin $inputs forced $decisions {list $vin $forced}]]
    for {set k 0} {$k <= $frames} {incr k} {
        lassign [lindex $frame_list $k] vin forced
        lassign $forced d2 d3 d0
        set base [expr {4 * $k}]
        set out1 [lindex $values [expr {$base + 1}]]
        set out2 [lindex $values [expr {$base + 2}]]
        set out3 [lindex $values [expr {$base + 3}]]
        set next [lindex $values [expr {$base + 4}]]
        lappend transfer [list $vin 1.0 $out1]
        lappend rows_b [list $out1 [expr {$d2 ? 1.0 : -1.0}] 1.0 $out2]
        lappend rows_a [list $out2 [expr {$d3 ? 1.0 : -1.0}] 1.0 $out3]
        lappend rows_b [list $out3 [expr {$d0 ? 1.0 : -1.0}] 1.0 $next]
    }
    return [list $rows_a $rows_b $transfer]
}

# capacitors of one set from its fit, and the offset it implies
proc model_fit::capacitors {coefficients} {
    variable reference
    variable unit_ff
    variable c2_units
    lassign $coefficients slope sign_term constant
    set c1_ratio [expr {-$sign_term / $reference}]
    set c2_ratio [expr {$slope - $c1_ratio}]
    if {$c1_ratio <= 0 || $c2_ratio <= 0} {
        error "fitted set has no positive C1 or C2 (slope $slope, sign term $sign_term)"
    }
    set c2 [expr {$c2_units * $unit_ff}]
    set feedback [expr {$c2 / $c2_ratio}]
    set c1 [expr {$c1_ratio * $feedback}]
    set c3 [expr {$feedback - $c2}]
    if {$c3 <= 0} {
        error "fitted set has no positive C3 (slope $slope, sign term $sign_term)"
    }
    set offset [expr {$constant * $feedback / ($c1 + $c2 + $c3)}]
    return [list $c1 $c2 $c3 $offset]
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# Slew rate from the steepest 5 ns of the largest step, and the pole from
# the decay of the error between 40 % and 2 % of the step, against the
# phase's end value.
proc model_fit::settling {points start tcyc values} {
    set best 0
    set best_index -1
    for {set index 5} {$index < [llength $values]} {incr index} {
        set step [expr {abs([lindex $values $index] - [lindex $values [expr {$index - 1}]])}]
        if {$step > $best} {
            set best $step
            set best_index $index
        }
    }
    set begin [expr {$start + ($best_index - 4) * $tcyc}]
    set final [lindex $values $best_index]
    set initial [lindex $values [expr {$best_index - 1}]]
    set rate 0.0
    set samples {}
    for {set t [expr {$begin + 1e-9}]} {$t < $begin + $tcyc - 6e-9} {set t [expr {$t + 1e-9}]} {
        set slope [expr {abs([at $points [expr {$t + 5e-9}]] - [at $points $t]) / 5e-9}]
        set rate [expr {max($rate, $slope)}]
        set error [expr {abs([at $points $t] - $final) / $best}]
        if {$error < 0.4 && $error > 0.02} {
            lappend samples [list [expr {$t * 1e9}] 1.0 [expr {log($error)}]]
        }
    }
    if {[llength $samples] < 3} {
        error "too few points of the settling tail ([llength $samples])"
    }
    lassign [least_squares $samples] decay
    if {$decay >= 0} {
        error "the residue does not settle (decay $decay per ns)"
    }
    return [list [expr {$rate * 1e-6}] [expr {-1.0 / $decay}] $best]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Input-referred noise of one cycle: the sampled input noise, and the
# residue's noise referred back through the gain. The model adds it to every
# sample.
proc model_fit::noise {text} {
    variable gain
    if {![regexp {noise_sampled_uv\s+([-+0-9.eE]+)} $text -> sampled]} {
        error "no noise_sampled_uv line"
    }
    if {![regexp {noise_residue_uv\s+([-+0-9.eE]+)} $text -> residue]} {
        error "no noise_residue_uv line"
    }
    set checked 0
    foreach {line phase out_cm out_diff sum_cm} [regexp -all -inline -line \
            {^noise_op phase (\S+) out_cm (\S+) out_diff (\S+) sum_cm (\S+)$} $text] {
        # the DC paths give the OTA's offset a gain of 11, so a mismatch
        # sample leaves some tens of mV across the outputs
        if {abs($out_cm) > 0.02 || abs($out_diff) > 0.1 || abs($sum_cm) > 0.06} {
            error "noise deck's operating point is off: $line"
        }
        incr checked
    }
    if {$checked != 2} {
        error "expected the operating points of both noise runs, found $checked"
    }
    if {$sampled <= 0 || $residue <= 0} {
        error "noise must be positive: $sampled and $residue uV"
    }
    return [list $sampled $residue [expr {sqrt($sampled ** 2 + ($residue / $gain) ** 2)}]]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# dict of the model's parameters from the 10-bit trace and the noise logs
# The model's parameter set from the two sets' fits {slope sign_term
# constant}, the settling and the noise. The model's rows convert in 10-bit
# mode only, so fast mode's settling is not characterised and its entries
# repeat the 10-bit fit; the comparator's threshold is left at zero, inside
# the redundancy that calibration absorbs (the offset bench measures it for
# its own row). The output limit of 1.2 V is the differential swing that the
# outputs cannot pass at 1.62 V; no input of the model's rows comes near it.
proc model_fit::assemble {fit_a fit_b slew tau phase noise} {
    lassign [capacitors $fit_a] a_c1 a_c2 a_c3 a_offset
    lassign [capacitors $fit_b] b_c1 b_c2 b_c3 b_offset
    return [dict create \
        a_c1_ff $a_c1 a_c2_ff $a_c2 a_c3_ff $a_c3 \
        b_c1_ff $b_c1 b_c2_ff $b_c2 b_c3_ff $b_c3 \
        cp_ff 0.0 gain_zero 1e9 gain_swing 1e9 swing_v 0.6 limit_v 1.2 \
        offset_mv [expr {500.0 * ($a_offset + $b_offset)}] threshold_mv 0.0 \
        slew_10b_v_per_us $slew tau_10b_ns $tau phase_10b_ns $phase \
        slew_fast_v_per_us $slew tau_fast_ns $tau phase_fast_ns 230.0 \
        noise_uv $noise]
}

# dict of the model's parameters from the 10-bit trace and the noise logs;
# amplify runs from the end of the gap to the next rising edge
proc model_fit::parameters {points start tcyc noise_text} {
    variable inputs
    set values [edges $points $start $tcyc [llength $inputs]]
    lassign [residue_rows $values] rows_a rows_b transfer
    lassign [settling $points $start $tcyc $values] slew tau step
    lassign [noise $noise_text] sampled residue noise
    return [assemble [least_squares $rows_a] [least_squares $rows_b] \
                $slew $tau [expr {$tcyc * 1e9 - 20.0}] $noise]
}

proc model_fit::write {parameters path} {
    set handle [open $path w]
    foreach {name value} $parameters {
        puts $handle [format "%-20s %.8g" $name $value]
    }
    close $handle
}

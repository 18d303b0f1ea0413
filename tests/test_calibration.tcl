# ----------------------------------------------------------------------------
# test_calibration.tcl    Calibrated weights within 0.1 of the model's
# ----------------------------------------------------------------------------

# Each case draws 1 % per unit of capacitor mismatch from its seed and holds
# the OTA gain constant, so that the model's true weights are exact. The
# weights are compared after one common scale, fitted over bits 1 to 8,
# because the back end's nominal bits fix the scale that calibration finds
# (about 0.2 % from the true ratio), not the weights' relations.
source [file join $::root scripts model_params.tcl]

set work  [file join $::root build tests calibration]
set image [file join $work calibration.vvp]
file mkdir $work
if {[catch {
    exec iverilog -g2012 -I [file join $::root rtl] -o $image \
        [file join $::root rtl anorad_ctrl.sv] \
        [file join $::root model anorad_model.sv] \
        [file join $::root tests logic calibration_tb.sv] 2>@1
} message]} {
    record calibration_compiles 0 $message
}

proc calibration_case {seed gain} {
    set params [model_params::mismatch [model_params::nominal] $seed 0.01]
    dict set params gain_zero  $gain
    dict set params gain_swing $gain
    set path [model_params::write [file join $::work seed$seed.params] $params]
    set output [exec vvp -n $::image +model_params=$path +model_seed=$seed 2>@1]
    foreach name {frames scale worst_error raw_error} pattern {
        {calibration frames = (\d+)} {scale = ([0-9.]+)} {worst_error = ([0-9.]+)}
        {worst_raw_error = ([0-9.]+)}
    } {
        if {![regexp $pattern $output -> value]} {
            error "no $name in the output"
        }
        set $name $value
    }
    return [list $frames $scale $worst_error $raw_error]
}

foreach gain {500 1e6} {
    foreach seed {1 2 3 4 5 6} {
        set name calibration_seed${seed}_gain$gain
        if {[catch {calibration_case $seed $gain} result]} {
            record $name 0 $result
            continue
        }
        lassign $result frames scale worst raw
        record $name [expr {$frames == 608 && abs($scale - 1.0) <= 0.01 && $worst <= 0.1}] \
            "frames $frames, scale $scale, worst $worst"
        puts "      frames $frames, scale $scale, worst error $worst"

        # The same weights against the true ones with no scale, as design
        # review R1 states its test. These miss by the scale that the back
        # end's nominal bits set, and are listed misses (known_misses.txt).
        record calibration_absolute_seed${seed}_gain$gain [expr {$raw <= 0.1}] \
            "worst error without the common scale $raw"
    }
}

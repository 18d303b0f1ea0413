# ----------------------------------------------------------------------------
# test_controller.tcl    Controller with an ideal stage in Icarus
# ----------------------------------------------------------------------------

# DC codes over both ranges with nominal weights stay within 1 LSB
set image [file join $::root build tests ramp.vvp]
file mkdir [file dirname $image]
set output ""
set status [catch {
    exec iverilog -g2012 -I [file join $::root rtl] -o $image \
        [file join $::root rtl anorad_ctrl.sv] \
        [file join $::root model anorad_stage.sv] \
        [file join $::root tests logic ramp_tb.sv] 2>@1
    set output [exec vvp -n $image]
} message]
if {$status} {
    record controller_ramp_runs 0 $message
} else {
    record controller_ramp_runs 1 ""
}
check_equal controller_ramp_count    {regexp -inline {ramp checks = (\d+)} $output} [list "ramp checks = 82" 82]
check_equal controller_ramp_failures {lindex [regexp -inline {ramp failures = (\d+)} $output] 1} 0
check_near  controller_ramp_worst    {lindex [regexp -inline {ramp worst_lsb = ([0-9.]+)} $output] 1} 0.5 0.5

# ----------------------------------------------------------------------------
# test_weights.tcl    Weight table and code constants
# ----------------------------------------------------------------------------

source [file join $::root scripts gen_weights.tcl]

check_equal weights_w1_sixteenths  {weights::nominal 1}  15553
check_equal weights_w8_sixteenths  {weights::nominal 8}  195
check_equal weights_w12_sixteenths {weights::nominal 12} 16
check_equal weights_extended_13    {weights::extended 13} 137
check_near  weights_gain_10b {lindex [weights::gain 512.0] 0} 0.54514 0.00001
check_near  weights_gain_8b  {lindex [weights::gain 128.0] 0} 0.13628 0.00001
check_equal weights_gain_10b_fixed {lindex [weights::gain 512.0] 1} 35726
check_near  weights_x0_10b {expr {[weights::nominal_sum 12] / 32.0}} 1044.75 1e-9
check_near  weights_x0_8b  {expr {[weights::nominal_sum 9] / 32.0}} 1041.5625 1e-9

# header holds the table and both gains
set header [weights::header]
check_equal weights_header_w1   {regexp {5'd1 :\s+return 16'd15553;} $header} 1
check_equal weights_header_gain {regexp {GAIN_8B\s+= 20'd8932;} $header} 1

# the script refuses a call without an output file
check_error weights_no_output {exec tclsh [file join $::root scripts gen_weights.tcl]}

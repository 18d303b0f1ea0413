# ----------------------------------------------------------------------------
# test_tolerance.tcl    Comparison of the nominal and tight convert runs
# ----------------------------------------------------------------------------

source [file join $::root scripts tolerance_check.tcl]

# residues in volts and decisions of five strobes; strobe 0 is skipped
set nominal {{0.100 1} {-0.020 0} {0.3001 1} {-0.250 0} {0.120 1}}

check_equal tolerance_same {tolerance::compare $nominal $nominal} {0.0 0}
check_near  tolerance_strobe0_skipped {lindex [tolerance::compare $nominal {{0.500 1} {-0.020 0} {0.3001 1} {-0.250 0} {0.120 1}}] 0} 0.0 1e-12

# 0.3 mV added in strobe 2, in either run
set tight_higher {{0.100 1} {-0.020 0} {0.3004 1} {-0.2494393 0} {0.1210484 1}}
check_near  tolerance_added_tight_higher {lindex [tolerance::compare $nominal $tight_higher] 0} 0.0003 1e-6
check_near  tolerance_added_tight_lower  {lindex [tolerance::compare $tight_higher $nominal] 0} 0.0003 1e-6

# a difference carried on at 1.869 per cycle adds nothing after its cycle
set carried {{0.100 1} {-0.0201 0} {0.2999131 1} {-0.2503493 0} {0.1193466 1}}
check_near  tolerance_carried {lindex [tolerance::compare $nominal $carried] 0} 0.0001 2e-6
check_equal tolerance_one_decision {lindex [tolerance::compare $nominal {{0.100 1} {-0.020 1} {0.3001 1} {-0.250 0} {0.120 1}}] 1} 1

# 21 breakpoints 0.2 ns apart after each of two edges, 250 ns apart
set comb [tolerance::comb 250e-9 2]
check_equal tolerance_comb_points {llength [regexp -all -inline {\de-0\d 0} $comb]} 42
check_equal tolerance_comb_last   {lindex [regexp -inline {(\S+) 0\)} $comb] 1} 4.5400e-07

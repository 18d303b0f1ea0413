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

# Fifteen strobes whose difference starts at 0.06 mV in the transfer and is
# carried on by set gains of 1.862 (even strobes) and 1.866 (odd), as in a
# frame; the nominal gain would call 0.3 mV of it added in the last cycles.
proc tolerance_frame {{event_cycle 0} {event 0.0} {strobe0 0}} {
    set nominal {}
    set tight {}
    set difference 0.0
    for {set k 0} {$k < 15} {incr k} {
        set residue [expr {0.3 * sin($k)}]
        if {$k == 1} {
            set difference 0.00006
        } elseif {$k >= 2} {
            set difference [expr {($k % 2 ? 1.866 : 1.862) * $difference}]
        }
        if {$k == $event_cycle} {
            set difference [expr {$difference + $event}]
        }
        set decision [expr {$residue > 0}]
        lappend nominal [list [expr {$residue + $difference}] [expr {$k == 0 ? $strobe0 : $decision}]]
        lappend tight [list $residue $decision]
    }
    return [list $nominal $tight]
}
lassign [tolerance_frame] frame_nominal frame_tight
check_near  tolerance_carried_fitted {lindex [tolerance::compare $frame_nominal $frame_tight] 0} 0.00006 1e-9
check_near  tolerance_gains_fitted {lindex [tolerance::set_gains [lmap a $frame_nominal b $frame_tight {expr {[lindex $a 0] - [lindex $b 0]}}]] 1} 1.866 1e-9
lassign [tolerance_frame 7 0.0003] event_nominal event_tight
check_near  tolerance_event_found {lindex [tolerance::compare $event_nominal $event_tight] 0} 0.0003 2e-6
check_near  tolerance_event_found_other_order {lindex [tolerance::compare $event_tight $event_nominal] 0} 0.0003 2e-6
lassign [tolerance_frame 0 0.0 1] skip_nominal skip_tight
check_equal tolerance_strobe0_decision_skipped {lindex [tolerance::compare $skip_nominal $skip_tight] 1} 0
check_error tolerance_strobe_counts_differ {tolerance::compare $frame_nominal [lrange $frame_tight 0 13]}

# the tight settings follow the deck's own option line, just before the
# transient, and a deck with no transient or two of them fails
set deck "option klu trtol=1 reltol=2e-3\nsave v(a)\ntran 1n 10u 0 20n\nwrdata x v(a)"
set tightened [tolerance::tightened $deck]
check_equal tolerance_tight_after_own {expr {[string first "reltol=1e-4" $tightened] > [string first "reltol=2e-3" $tightened]}} 1
check_equal tolerance_tight_before_tran {expr {[string first "reltol=1e-4" $tightened] < [string first "tran 1n" $tightened]}} 1
check_error tolerance_no_tran {tolerance::tightened "option klu\nsave v(a)"}
check_error tolerance_two_trans {tolerance::tightened "$deck\ntran 1n 1u"}

# ----------------------------------------------------------------------------
# test_settle.tcl    Settling error and swing from a synthetic log
# ----------------------------------------------------------------------------

source [file join $::root scripts settle_post.tcl]

# swing frames: gain 1.87 at zero, then the given gains at +0.62, +0.70,
# -0.62 and -0.70 V for a 20 mV input step; each level has a priming frame
# before its pair, which reads the level plus the given memory offset
proc swing_points {plus62 plus70 minus62 minus70 {memory {0 0 0 0 0}}} {
    set points {}
    foreach {primer level gain} [list 4 0.0 1.87 7 0.62 $plus62 10 -0.62 $minus62 \
                                   13 0.70 $plus70 16 -0.70 $minus70] offset $memory {
        lappend points $primer [expr {$level + $offset}] [expr {$primer + 1}] $level \
            [expr {$primer + 2}] [expr {$level + 0.02*$gain}]
    }
    return $points
}

# Reference ends: cycle 0 at 0, the transfer in cycle 1 at +-0.57 or
# +-0.02, cycles 2 and 3 at the residues. The normal run deviates by
# dev_high above and dev_low below.
proc settle_log {dev_fast dev_10b {frame_of_worst 0} {swap 0}} {
    set ends {
        0 {0.0 0.570 0.505 0.383}
        1 {0.0 -0.570 -0.505 -0.383}
        2 {0.0 0.019 -0.525 -0.420}
        3 {0.0 -0.019 0.525 0.420}
    }
    set lines {}
    foreach {normal reference deviation} [list 0 1 $dev_fast 2 3 $dev_10b] {
        foreach {frame values} $ends {
            foreach cycle {0 1 2 3} {
                set end [lindex $values $cycle]
                set d [expr {$frame == $frame_of_worst && $cycle == 3 ? $deviation : $deviation/10.0}]
                set high [expr {$end + ($swap ? $d/2.0 : $d)}]
                set low  [expr {$end - ($swap ? $d : $d/2.0)}]
                lappend lines "settle_raw run $reference frame $frame cycle $cycle end $end high $end low $end"
                lappend lines "settle_raw run $normal frame $frame cycle $cycle end $end high $high low $low"
            }
        }
    }
    foreach {frame end} [swing_points 1.855 1.825 1.86 1.865] {
        lappend lines "swing_raw frame $frame end $end"
    }
    return [join $lines \n]
}

# largest step is the transfer step of frames 0 and 1 (0.57 V)
set log [settle_log 0.00057 0.000285]
lassign [settle::parse $log] raw swing
check_near settle_fast_known {settle::error_pct $raw 0 1} 0.1 1e-6
check_near settle_10b_known  {settle::error_pct $raw 2 3} 0.05 1e-6

# worst picked wherever it sits, above or below, first or last frame
lassign [settle::parse [settle_log 0.00057 0.000285 3 1]] raw2 swing2
check_near settle_worst_last_frame_low {settle::error_pct $raw2 0 1} 0.1 1e-6
lassign [settle::parse [settle_log 0.00057 0.000285 0 1]] raw3 swing3
check_near settle_worst_first_frame_low {settle::error_pct $raw3 0 1} 0.1 1e-6

# swing: +0.62 V passes (0.80 % off) and +0.70 V fails (2.4 % off), so the
# plus side limits the swing by interpolation; the minus side passes to 0.70
set e62 [expr {abs(1.855/1.87 - 1)}]
set e70 [expr {abs(1.825/1.87 - 1)}]
set expected [expr {0.62 + 0.08*(0.01 - $e62)/($e70 - $e62)}]
check_near settle_swing_interpolated {settle::swing $swing} $expected 1e-6

# the same gains with the polarities exchanged
check_near settle_swing_other_side {settle::swing [swing_points 1.86 1.865 1.855 1.825]} $expected 1e-6

# a drop at 0.62 V already: interpolated from zero output
set e62b [expr {abs(1.80/1.87 - 1)}]
check_near settle_swing_below_062 {settle::swing [swing_points 1.80 1.78 1.86 1.865]} [expr {0.62*0.01/$e62b}] 1e-6

# memory: the largest priming change wherever it sits and whatever its
# sign, in mV; the priming frames do not enter the swing
check_near settle_history_known {settle::history_mv [swing_points 1.855 1.825 1.86 1.865 {0 0.0012 0 -0.0005 0}]} 1.2 1e-9
check_near settle_history_other_order {settle::history_mv [swing_points 1.855 1.825 1.86 1.865 {0 0.0005 0 -0.0012 0}]} 1.2 1e-9
check_near settle_swing_ignores_primer {settle::swing [swing_points 1.855 1.825 1.86 1.865 {0.01 0.01 -0.01 0.01 -0.01}]} $expected 1e-6
check_error settle_swing_missing_frame {settle::swing [dict remove [swing_points 1.855 1.825 1.86 1.865] 17]}
check_error settle_history_missing_primer {settle::history_mv [dict remove [swing_points 1.855 1.825 1.86 1.865] 13]}

# missing and garbled input
set partial [join [lrange [split $log \n] 0 10] \n]
check_error settle_missing_line {settle::report $partial}
check_error settle_garbled_line {settle::parse "settle_raw run 0 frame x cycle 2 end 1"}
check_error settle_empty_log {settle::report ""}

# a garbled case file fails on its unparsed line, not on a missing file
set case_log [file join $::root tests cases settle garbled.txt]
check_error settle_garbled_file {exec tclsh [file join $::root scripts settle_post.tcl] $case_log}
check_equal settle_garbled_reason {
    catch {exec tclsh [file join $::root scripts settle_post.tcl] $case_log} message
    regexp {unparsed line} $message
} 1

# output common mode at the end of each run: the worst distance from vcm,
# above or below, in either order of the runs; a run without it fails
set cm_lines {}
foreach {run out_cm} {0 0.7920 1 0.8051 2 0.7885 3 0.8030 4 0.7990} {
    lappend cm_lines "settle_cm run $run out_cm $out_cm vcm 0.8000"
}
lassign [settle::parse [join $cm_lines \n]] - - common
check_near settle_cm_known {settle::cm_error_mv $common {0 1 2 3 4}} 11.5 1e-6
lassign [settle::parse [join [lreverse $cm_lines] \n]] - - common_reversed
check_near settle_cm_reversed {settle::cm_error_mv $common_reversed {0 1 2 3 4}} 11.5 1e-6
lassign [settle::parse "settle_cm run 0 out_cm 0.8123 vcm 0.8\nsettle_cm run 1 out_cm 0.7950 vcm 0.8"] - - common_high
check_near settle_cm_above {settle::cm_error_mv $common_high {0 1}} 12.3 1e-6
check_error settle_cm_missing_run {settle::cm_error_mv $common {0 1 2 3 4 5}}
check_error settle_cm_garbled {settle::parse "settle_cm run 0 out_cm 0.79 vcm"}
check_equal settle_report_cm {
    regexp -inline {out_cm_error_mv = \S+} [settle::report "$log\n[join $cm_lines \n]"]
} {{out_cm_error_mv = 11.5}}
check_error settle_report_no_cm {settle::report $log}

# two runs that both print one swing frame
check_error settle_swing_frame_twice {settle::parse "swing_raw frame 10 end 0.61\nswing_raw frame 10 end 0.62"}

# ----------------------------------------------------------------------------
# The run that starts inside the list of frames
# ----------------------------------------------------------------------------
source [file join $::root scripts settle_bench.tcl]
set template {.param vin0 = 0.59
.param vin1 = -0.59
.param vin2 = -0.654
.param vin3 = 0.7
.param fd0  = 7
.param fd1  = 0
.param fd2  = 0
.param fd3  = 6}
check_equal settle_shift_none {settle_bench::shifted $template 0 4} {}
check_equal settle_shift_known {settle_bench::shifted $template 1 2} \
    {vin0 -0.59 fd0 0 vin1 -0.654 fd1 0 pre_d 0}
check_equal settle_shift_warmup_high {dict get [settle_bench::shifted $template 2 1] pre_d} 0
check_error settle_shift_past_end {settle_bench::shifted $template 2 3}
check_error settle_shift_mixed_first {settle_bench::shifted $template 3 1}
check_equal settle_shift_first_high {dict get [settle_bench::shifted [string map {{fd1  = 0} {fd1  = 7}} $template] 1 1] pre_d} 1

# the stage's configuration takes the two 10-bit runs only, the longer first
check_equal settle_select_10b {lmap {run tcyc fast frames first} [settle_bench::selected 10b] {set run}} {3 2}
check_equal settle_select_all {llength [settle_bench::selected all]} 25
check_error settle_select_unknown {settle_bench::selected fast}

# the 10-bit figure alone from runs 2 and 3; a log without them fails
set log_10b [join [lsearch -all -inline -regexp [split $log \n] {run [23] }] \n]
check_equal settle_report_10b_known {settle::report_10b $log_10b} "err_10b_pct = 0.05000"
set log_fast [join [lsearch -all -inline -regexp [split $log \n] {run [01] }] \n]
check_error settle_report_10b_missing {settle::report_10b $log_fast}

# ----------------------------------------------------------------------------
# The model bench's run of the settle deck
# ----------------------------------------------------------------------------
# Its frames' inputs and decisions replace the deck's parameters, each
# frame's decisions as the code 4*d2 + 2*d3 + d0.
source [file join $::root scripts model_bench.tcl]
set model_work [file join $::root build tests model_settle]
file delete -force $model_work
file mkdir $model_work
set handle [open [file join $model_work header.spice] w]
puts $handle "* ss_cold sample 1\n.param MC_MM_SWITCH=1"
close $handle
set handle [open [file join $model_work netlist.spice] w]
puts $handle ".subckt stage a b\n.ends\n.subckt bias a b\n.ends\n.subckt phases a b\n.ends"
close $handle
set saved_env {}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists ::env($name)]} { dict set saved_env $name $::env($name) }
}
set ::env(SIGNOFF_DIR) $model_work
set ::env(SIGNOFF_HEADER) [file join $model_work header.spice]
set ::env(SIGNOFF_NETLIST) [file join $model_work netlist.spice]
set model_deck [split [model_bench::settle_deck $::root] \n]
check_equal model_settle_decisions {lsearch -all -inline -regexp $model_deck {^\.param fd[0-4] =}} \
    {{.param fd0 = 7} {.param fd1 = 3} {.param fd2 = 4} {.param fd3 = 5} {.param fd4 = 2}}
check_equal model_settle_inputs {lsearch -all -inline -regexp $model_deck {^\.param vin[0-4] =}} \
    {{.param vin0 = 0.59} {.param vin1 = 0.02} {.param vin2 = -0.02} {.param vin3 = 0.31} {.param vin4 = -0.31}}
check_equal model_settle_later_frame_kept {lsearch -inline -regexp $model_deck {^\.param fd5 }} {.param fd5  = 6}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[dict exists $saved_env $name]} { set ::env($name) [dict get $saved_env $name] } else { unset -nocomplain ::env($name) }
}

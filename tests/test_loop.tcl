# ----------------------------------------------------------------------------
# test_loop.tcl    Phase margins from synthetic tone responses
# ----------------------------------------------------------------------------

source [file join $::root scripts loop_post.tcl]

# two-pole loop T = K/(jw (1 + jw/p)) with unit gain at crossover fc
proc two_pole {freq fc fp} {
    set w  [expr {2*3.14159265358979*$freq}]
    set wc [expr {2*3.14159265358979*$fc}]
    set wp [expr {2*3.14159265358979*$fp}]
    set k  [expr {$wc*sqrt(1.0 + ($wc/$wp)**2)}]
    # K/(jw - w^2/wp)
    set re [expr {-$w*$w/$wp}]
    set im $w
    set d  [expr {$re*$re + $im*$im}]
    return [list [expr {$k*$re/$d}] [expr {-$k*$im/$d}]]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

# one run's lines: differential loop with C = 0.42 pF, common-mode load 1 pF
proc loop_lines {run config fast fc fp cm_fc cm_fp {out_cm 0.805}} {
    set capacitance 0.42e-12
    set k [expr {-1.0/$capacitance}]
    set lines [list "loop_bias run $run config $config fast $fast out_cm $out_cm out_diff 0.01 sum_cm 0.40 vcm 0.80 vcmi 0.40"]
    foreach freq {1e4 1e5 1e6 3e6 6e6 8e6 10e6 12e6 16e6 24e6 48e6 96e6 400e6} {
        set w [expr {2*3.14159265358979*$freq}]
        set t [two_pole $freq $fc $fp]
        set ideal [list 0.0 [expr {-$k/$w}]]
        # H = Hinf T/(1 + T)
        set h [loop::cdiv [cmul $ideal $t] [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
        lappend lines "loop_ac run $run kind diff freq $freq re [lindex $h 0] im [lindex $h 1]"
    }
    foreach freq {1.5e6 2e6 3e6 4e6 5e6 6e6 12e6 24e6 96e6} {
        set w [expr {2*3.14159265358979*$freq}]
        set t [two_pole $freq $cm_fc $cm_fp]
        set load [list 0.0 [expr {-1.0/($w*1e-12)}]]
        set h [loop::cdiv $load [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
        lappend lines "loop_ac run $run kind cm freq $freq re [lindex $h 0] im [lindex $h 1]"
    }
    return $lines
}

# margins: 90 - atan(fc/fp)
set pm_a [expr {90.0 - atan(10.0/20.0)*180/3.14159265358979}]
set pm_b [expr {90.0 - atan(10.0/8.0)*180/3.14159265358979}]
set pm_cm [expr {90.0 - atan(4.0/8.0)*180/3.14159265358979}]

set lines {}
for {set run 0} {$run < 6} {incr run} {
    set fp [expr {$run == 4 ? 8e6 : 20e6}]
    lappend lines {*}[loop_lines $run [expr {$run % 3}] [expr {$run / 3}] 10e6 $fp 4e6 8e6]
}
set report [loop::report [join $lines \n]]
regexp {pm_10b_deg = ([-0-9.]+)} $report -> pm10
regexp {pm_fast_deg = ([-0-9.]+)} $report -> pmfast
regexp {cm_pm_deg = ([-0-9.]+)} $report -> pmcm
check_near loop_pm_known      {set pm10}   $pm_a 1.5
check_near loop_pm_worst_fast {set pmfast} $pm_b 1.5
check_near loop_cm_known      {set pmcm}   $pm_cm 2.0

# crossover frequencies printed beside the margins: 10 MHz differential in
# run 0, 4 MHz common mode, each between two tones an octave apart
regexp {loop crossover config 0 fast 0 differential ([0-9.]+) MHz} $report -> fc_diff
regexp {loop crossover config 0 fast 0 common mode ([0-9.]+) MHz} $report -> fc_cm
check_near loop_crossover_diff {set fc_diff} 10.0 1.0
check_near loop_crossover_cm   {set fc_cm}   4.0 0.4

# the worst run moved from the fast group's middle to its first run
set lines {}
for {set run 0} {$run < 6} {incr run} {
    set fp [expr {$run == 3 ? 8e6 : 20e6}]
    lappend lines {*}[loop_lines $run [expr {$run % 3}] [expr {$run / 3}] 10e6 $fp 4e6 8e6]
}
regexp {pm_fast_deg = ([-0-9.]+)} [loop::report [join $lines \n]] -> pmfast2
check_near loop_pm_worst_other_order {set pmfast2} $pm_b 1.5

# the operating point is printed against vcm and vcmi, not judged
check_equal loop_op_printed {regexp -inline {loop operating point config 0 fast 0: outputs \S+ mV} $report} \
    {{loop operating point config 0 fast 0: outputs +5.0 mV}}
check_error loop_bias_garbled {loop::parse "loop_bias run 0 config 0 fast 0 out_cm x out_diff 0 sum_cm x vcm 0.8 vcmi 0.4"}

# a low-frequency response of the wrong sign or not capacitive, a missing
# run, a run of another configuration and a garbled point fail
set flipped [lmap line $lines {
    if {[regexp {^loop_ac run 0 kind diff freq 10000.0? } $line] || [string match "loop_ac run 0 kind diff freq 1e4 *" $line]} {
        regsub {im (\S+)$} $line {im -\1} line
    }
    set line
}]
check_error loop_low_sign {loop::report [join $flipped \n]}
set resistive [lmap line $lines {
    if {[string match "loop_ac run 0 kind diff freq 1e4 *" $line]} {
        regsub {re \S+} $line {re 1e9} line
    }
    set line
}]
check_error loop_low_not_capacitive {loop::report [join $resistive \n]}
check_error loop_missing_run {loop::report [join [lrange $lines 0 100] \n]}
set swapped [lmap line $lines {string map {"loop_bias run 1 config 1" "loop_bias run 1 config 2"} $line}]
check_error loop_wrong_configuration {loop::report [join $swapped \n]}
check_error loop_garbled {loop::parse "loop_ac run 0 kind diff freq 6e6 re abc im 1"}
check_error loop_unknown_kind {loop::parse "loop_ac run 0 kind tone freq 6e6 re 1 im 1"}
check_error loop_descending {loop::differential {{2e6 {0 1}} {1e6 {0 2}}}}

# sweeps as the deck writes them: header, then frequency, real, imaginary
set case [file join $::root tests cases loop]
check_equal loop_sweep_lines {lindex [loop::sweep_lines [file join $case sweep.dat] 3 cm] 1} \
    "loop_ac run 3 kind cm freq 2.0000000e+06 re 1.5000000e+02 im -9.0000000e+03"
check_equal loop_sweep_count {llength [loop::sweep_lines [file join $case sweep.dat] 3 cm]} 3
check_error loop_sweep_missing {loop::sweep_lines [file join $case none.dat] 0 diff}
check_error loop_sweep_garbled {loop::sweep_lines [file join $case sweep_garbled.dat] 0 diff}
check_error loop_sweep_header {loop::sweep_lines [file join $case sweep_no_header.dat] 0 diff}

# no crossover between the tones
set flat {}
for {set run 0} {$run < 6} {incr run} {
    lappend flat {*}[loop_lines $run [expr {$run % 3}] [expr {$run / 3}] 900e6 2e9 4e6 8e6]
}
check_error loop_no_crossover {loop::report [join $flat \n]}

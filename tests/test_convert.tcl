# ----------------------------------------------------------------------------
# test_convert.tcl    Codes and trace from synthetic convert tables
# ----------------------------------------------------------------------------

source [file join $::root scripts convert_post.tcl]

# One frame of the convert bench's table. Edge k of the clock is at
# start + k*period. Residue k, the output of cycle k, appears 3 ns after
# edge k, after that edge's strobe, and decision k, its decision, is latched
# 3 ns after edge k+1. eoc is high through cycle 15 with the code on the bus.
proc frame_rows {start period residues decisions code} {
    set rows {}
    set residue 0.0
    set decision 0
    set eoc 0.0
    for {set k 0} {$k <= 16} {incr k} {
        set edge [expr {$start + $k * $period}]
        set next_residue  [expr {$k < [llength $residues] ? [lindex $residues $k] : 0.0}]
        set next_decision [expr {$k >= 1 && $k <= [llength $decisions] ? [lindex $decisions [expr {$k - 1}]] : 0}]
        set next_eoc [expr {$k == 15 ? 1.8 : 0.0}]
        set d  [expr {$decision * 1.8}]
        set nd [expr {$next_decision * 1.8}]
        lappend rows [list $edge                     $residue 0.0 0.0 $d  $eoc      $code 1.8]
        lappend rows [list [expr {$edge + 2e-9}]     $residue 1.8 0.0 $d  $eoc      $code 1.8]
        lappend rows [list [expr {$edge + 2.5e-9}]   $residue 1.8 1.8 $d  $eoc      $code 1.8]
        lappend rows [list [expr {$edge + 3e-9}]     $next_residue 1.8 1.8 $nd $next_eoc $code 1.8]
        lappend rows [list [expr {$edge + 8e-9}]     $next_residue 1.8 1.8 $nd $next_eoc $code 1.8]
        lappend rows [list [expr {$edge + 8.5e-9}]   $next_residue 1.8 0.0 $nd $next_eoc $code 1.8]
        lappend rows [list [expr {$edge + $period / 2}] $next_residue 1.8 0.0 $nd $next_eoc $code 1.8]
        lappend rows [list [expr {$edge + $period / 2 + 2e-9}] $next_residue 0.0 0.0 $nd $next_eoc $code 1.8]
        set residue  $next_residue
        set decision $next_decision
        set eoc      $next_eoc
    }
    return $rows
}

proc table_of {rows} {
    set table [dict create]
    foreach name $::convert::columns {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $::convert::columns value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

# 15 residues of a 10-bit frame: bit 3 is decided 1 at -50 mV (wrong), bit 5
# is decided 1 at -20 mV (inside the redundancy) and bit 7 is decided 0 at
# +30 mV (wrong)
set residues_10  {0.10 -0.40 0.20 -0.050 0.30 -0.020 0.25 0.030 -0.1 0.2 -0.3 0.4 0.1 -0.2 0.0}
set decisions_10 {1     0    1     1     1     1     1    0     0    1    0   1   1    0   0}
set residues_8   {0.10 0.30 -0.20 0.10 -0.30 0.20 0.10 -0.10 0.40 0.2 -0.1 0.1 0.3 -0.2 0.1}
set decisions_8  {1    1     0    1     0    1    1     0    1    1    0   1   1    0   1}

# 10-bit frame of 0.12 V with code 615 (ideal 614); 8-bit frame of 0.35 V
# with 203 in code[9:2] (ideal 203)
set rows [concat [frame_rows 1e-6 625e-9 $residues_10 $decisions_10 615] \
                 [frame_rows 12e-6 250e-9 $residues_8 $decisions_8 812]]
set table [table_of $rows]
set text "convert_input bits 10 vin 0.12 sample [expr {1e-6 + 625e-9}]\nconvert_input bits 8 vin 0.35 sample [expr {12e-6 + 250e-9}]\nconvert_supply bits 10 idda_ua 84.5"

check_equal convert_ideal_10b_positive {convert::ideal_code 0.12 10} 614
check_equal convert_ideal_10b_negative {convert::ideal_code -0.59 10} 9
check_equal convert_ideal_8b           {convert::ideal_code 0.35 8} 203
check_equal convert_ideal_clamped      {convert::ideal_code 0.61 10} 1023

check_equal convert_strobe_count {llength [convert::trace $table]} 34
check_near  convert_residue_read_at_edge {lindex [convert::trace $table] 4 1} -0.05 1e-9
check_equal convert_decision_held {lindex [convert::trace $table] 4 2} 1

set report [convert::report [list [list $text $table]]]
check_equal convert_error_worst  {regexp -inline {error_lsb = \S+} $report} {{error_lsb = 1}}
check_equal convert_wrong_count  {regexp -inline {wrong_decisions = \S+} $report} {{wrong_decisions = 2}}
check_equal convert_supply_read  {regexp -inline {idda_ua = \S+} $report} {{idda_ua = 84.50}}
check_equal convert_code_8b_shifted {regexp -inline {convert_code bits 8 vin \+0.3500 code \d+} $report} \
    {{convert_code bits 8 vin +0.3500 code 203}}
check_equal convert_wrong_negative {regexp -inline {bit 3 [^\n]*WRONG} $report} \
    {{bit 3    t 3.5023 us residue   -50.00 mV d 1 WRONG}}
check_equal convert_within_redundancy {regexp -inline {bit 5 .*} [lindex [split $report \n] 6]} \
    {{bit 5    t 4.7523 us residue   -20.00 mV d 1}}
check_equal convert_wrong_positive {regexp -inline {bit 7 [^\n]*WRONG} $report} \
    {{bit 7    t 6.0023 us residue   +30.00 mV d 0 WRONG}}

# worst of two errors, in both orders
set rows_a [concat [frame_rows 1e-6 625e-9 $residues_10 $decisions_10 617] \
                   [frame_rows 12e-6 250e-9 $residues_8 $decisions_8 816]]
set rows_b [concat [frame_rows 1e-6 625e-9 $residues_10 $decisions_10 615] \
                   [frame_rows 12e-6 250e-9 $residues_8 $decisions_8 824]]
check_equal convert_worst_first  {regexp -inline {error_lsb = \S+} [convert::report [list [list $text [table_of $rows_a]]]]} {{error_lsb = 3}}
check_equal convert_worst_second {regexp -inline {error_lsb = \S+} [convert::report [list [list $text [table_of $rows_b]]]]} {{error_lsb = 3}}

# an input with no code after it, and a log with no inputs
check_error convert_missing_code {convert::report [list [list "convert_input bits 10 vin 0.1 sample 30e-6" $table]]}
check_error convert_no_inputs    {convert::report [list [list "convert_supply bits 10 idda_ua 80" $table]]}
check_error convert_garbled_input {convert::parse_log "convert_input bits 10 vin zero sample 1e-6"}
check_error convert_unknown_mode  {convert::parse_log "convert_input bits 9 vin 0.1 sample 1e-6"}

# table files
set cases [file join $::root tests cases convert]
check_equal convert_table_rows  {llength [dict get [convert::read_table [file join $cases good.dat]] time]} 3
check_error convert_table_header  {convert::read_table [file join $cases wrong_header.dat]}
check_error convert_table_garbled {convert::read_table [file join $cases garbled.dat]}
check_error convert_table_missing {convert::read_table [file join $cases absent.dat]}

# A pulse on one column of a table: every row from t0 to t0 + width carries
# the level, the rows around it the values already there.
proc with_pulse {rows column t0 width level} {
    set index [lsearch $::convert::columns $column]
    set before {}
    set kept {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t0} {
            set before $row
        }
        if {$t > $t0 && $t < $t0 + $width} {
            set row [lreplace $row $index $index $level]
        }
        lappend kept $row
    }
    set rows $kept
    set original [lindex $before $index]
    set added {}
    foreach {t value} [list $t0 $original [expr {$t0 + 0.1e-9}] $level \
                           [expr {$t0 + $width}] $level [expr {$t0 + $width + 0.1e-9}] $original] {
        lappend added [lreplace [lreplace $before 0 0 $t] $index $index $value]
    }
    return [lsort -real -index 0 [concat $rows $added]]
}

check_equal convert_no_upsets {regexp -inline {latch_upsets = \S+} $report} {{latch_upsets = 0}}

# a strobe at a falling clock edge, with the decision flipped by it
set stray [with_pulse $rows strobe [expr {1e-6 + 3.5 * 625e-9}] 1e-9 1.8]
check_equal convert_stray_strobe {llength [lsearch -all [convert::upsets [table_of $stray]] "*follows no clock edge"]} 1

# a decision that changes in the middle of a cycle with no strobe
set flip [with_pulse $rows decision [expr {1e-6 + 5.4 * 625e-9}] 100e-9 0.0]
check_equal convert_flip_mid_cycle {llength [lsearch -all [convert::upsets [table_of $flip]] "*outside a strobe"]} 2

# the figures of two runs add up, and the worst error is the larger one
set text_10 "convert_input bits 10 vin 0.12 sample [expr {1e-6 + 625e-9}]\nconvert_supply bits 10 idda_ua 84.5"
set text_8 "convert_input bits 8 vin 0.35 sample [expr {12e-6 + 250e-9}]\nconvert_supply bits 8 idda_ua 120.0"
set two [convert::report [list [list $text_8 [table_of $rows_b]] [list $text_10 [table_of $rows_b]]]]
check_equal convert_two_runs_worst  {regexp -inline {error_lsb = \S+} $two} {{error_lsb = 3}}
check_equal convert_two_runs_wrong  {regexp -inline {wrong_decisions = \S+} $two} {{wrong_decisions = 2}}
check_equal convert_two_runs_supply {regexp -inline {idda_ua = \S+} $two} {{idda_ua = 84.50}}
check_error convert_no_10b_supply   {convert::report [list [list $text_8 [table_of $rows_b]]]}

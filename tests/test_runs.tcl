# ----------------------------------------------------------------------------
# test_runs.tcl    The bench runner: widths, order and failures
# ----------------------------------------------------------------------------

# The runner starts "ngspice -b run.sp" in each run's folder. A stand-in
# ngspice on PATH sleeps for the time its deck names, prints the deck's
# print lines, notes its start and end in a trace file, and exits 1 where
# the deck asks it to.

source [file join $::root scripts bench_runs.tcl]

namespace eval runs_test {
    variable work [file join $::root build tests runs]
}

proc runs_test::setup {} {
    variable work
    file delete -force $work
    file mkdir [file join $work bin] [file join $work out]
    set fake [file join $work bin ngspice]
    set handle [open $fake w]
    puts $handle {#!/bin/sh
name=$(basename "$PWD")
echo "start $name $(date +%s.%N)" >> "$RUNS_TRACE"
wait=$(sed -n 's/^\* sleep //p' "$2")
sleep "${wait:-0.2}"
sed -n 's/^\* print //p' "$2"
echo "end $name $(date +%s.%N)" >> "$RUNS_TRACE"
if grep -q '^\* fail' "$2"; then exit 1; fi
exit 0}
    close $handle
    file attributes $fake -permissions 0755
    set ::env(PATH) "[file join $work bin]:$::env(PATH)"
    set ::env(SIGNOFF_DIR) [file join $work out]
    set ::env(RUNS_TRACE) [file join $work trace.txt]
    set ::env(RUN_SLOTS) [file join $work slots]
    set ::env(RUN_SLOT_COUNT) 4
}

# the trace's events in time order, each "start NAME" or "end NAME"; the
# trace is emptied for the next case
proc runs_test::events {} {
    variable work
    set handle [open [file join $work trace.txt]]
    set events {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 3} {
            lappend events [list [lindex $line 2] [lrange $line 0 1]]
        }
    }
    close $handle
    file delete [file join $work trace.txt]
    return [lmap event [lsort -real -index 0 $events] {lindex $event 1}]
}

# largest number of runs that were going at once
proc runs_test::overlap {} {
    set going 0
    set most 0
    foreach event [events] {
        incr going [expr {[lindex $event 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $going)}]
    }
    return $most
}

proc runs_test::names {folders} {
    return [lmap folder $folders {file tail $folder}]
}

runs_test::setup
set decks {r_a "* sleep 0.6" r_b "* sleep 0.2" r_c "* sleep 0.2" r_d "* sleep 0.2"}

check_equal runs_order_kept {runs_test::names [runs::run_all $decks 2]} {r_a r_b r_c r_d}
check_equal runs_two_at_a_time {runs_test::overlap} 2
check_equal runs_one_at_a_time {runs::run_all $decks 1; runs_test::overlap} 1
check_equal runs_all_at_once {runs::run_all $decks 0; runs_test::overlap} 4

# The next run starts when any run ends: with r_a long, r_c starts when
# r_b ends, before r_a ends, and r_d when r_c ends.
check_equal runs_next_on_any_end {
    runs::run_all {r_a "* sleep 1.5" r_b "* sleep 0.2" r_c "* sleep 0.2" r_d "* sleep 0.2"} 2
    set order [runs_test::events]
    expr {[lsearch $order "start r_c"] < [lsearch $order "end r_a"]
          && [lsearch $order "start r_d"] < [lsearch $order "end r_a"]}
} 1

check_equal runs_log_read {
    runs::run_all {r_p "* print tone = 3"} 1
    string trim [runs::log [file join $::env(SIGNOFF_DIR) r_p]]
} {tone = 3}

# failures: an exit status, an error line; the other runs still run
check_error runs_exit_status {runs::run_all {r_x "* fail"} 1}
check_error runs_error_line  {runs::run_all {r_y "* print Error: no such vector"} 1}
check_equal runs_others_still_run {
    file delete -force [file join $::env(SIGNOFF_DIR) r_z]
    catch {runs::run_all {r_x "* fail" r_z "* print done"} 1}
    string trim [runs::log [file join $::env(SIGNOFF_DIR) r_z]]
} done
check_error runs_width_garbled {runs::run_all $decks two}
check_error runs_width_negative {runs::run_all $decks -1}
check_error runs_no_folder {
    set saved $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
    set refused [catch {runs::run_all $decks 1} message]
    set ::env(SIGNOFF_DIR) $saved
    if {$refused} {error $message}
}

# Run slots: the count bounds a bench of any width; a slot of a dead
# process is taken back; a request of an older bench that waits is served
# first, and a younger one's is not.
check_equal runs_slots_bound_width {
    set ::env(RUN_SLOT_COUNT) 2
    runs::run_all $decks 0
    set ::env(RUN_SLOT_COUNT) 4
    runs_test::overlap
} 2
check_equal runs_dead_slot_taken_back {
    set ::env(RUN_SLOT_COUNT) 1
    set handle [open [file join $::env(RUN_SLOTS) slot_0] w]
    puts $handle 999999999
    close $handle
    runs::run_all {r_a "* sleep 0.2"} 1
    set ::env(RUN_SLOT_COUNT) 4
    runs_test::overlap
} 1
# a request of a live bench (pid 1) that started at the given time, with
# the runs it still has to start if given
proc runs_test::request {started {pending ""}} {
    set handle [open [file join $::env(RUN_SLOTS) want_1] w]
    puts $handle [string trim "1 $started $pending"]
    close $handle
}

check_equal runs_older_bench_first {
    runs_test::request 1000
    set slot [runs::take_slot 2000]
    file delete [file join $::env(RUN_SLOTS) want_1]
    set slot
} {}
check_equal runs_younger_bench_after {
    runs_test::request [expr {[clock milliseconds] + 3600000}]
    runs::run_all $decks 0
    file delete [file join $::env(RUN_SLOTS) want_1]
    runs_test::overlap
} 4
# benches that started in the same 30 s: the one with more runs to start
# first, in either order of their starts; an earlier 30 s still goes first
check_equal runs_more_pending_first {runs::precedes 1005 5 1000 1} 1
check_equal runs_fewer_pending_after {runs::precedes 1000 1 1005 5} 0
check_equal runs_same_pending_older_first {runs::precedes 1000 3 1005 3} 1
check_equal runs_same_pending_younger_after {runs::precedes 1005 3 1000 3} 0
check_equal runs_earlier_bucket_first {runs::precedes 1000 1 31000 5} 1
check_equal runs_later_bucket_after {runs::precedes 31000 5 1000 1} 0
check_equal runs_itself_not_first {runs::precedes 1000 3 1000 3} 0
check_equal runs_pending_request_first {
    runs_test::request 2005 5
    set slot [runs::take_slot 2000 1]
    file delete [file join $::env(RUN_SLOTS) want_1]
    set slot
} {}
check_equal runs_fewer_pending_request_after {
    runs_test::request 1995 1
    set slot [runs::take_slot 2000 5]
    file delete [file join $::env(RUN_SLOTS) want_1]
    if {$slot ne ""} { file delete $slot; set slot taken }
    set slot
} taken
check_equal runs_dead_request_ignored {
    set handle [open [file join $::env(RUN_SLOTS) want_999999999] w]
    puts $handle "999999999 1000"
    close $handle
    set slot [runs::take_slot 2000]
    file delete $slot
    file exists [file join $::env(RUN_SLOTS) want_999999999]
} 0
# an announcement posts the bench's request before its decks are written,
# with its start and count; a count that is not positive fails
check_equal runs_announced_request {
    runs::announce 5
    set handle [open [file join $::env(RUN_SLOTS) want_[pid]]]
    set text [string trim [read $handle]]
    close $handle
    runs::want 0 0
    set runs::announced ""
    list [lindex $text 0] [string is wideinteger -strict [lindex $text 1]] [lindex $text 2]
} [list [pid] 1 5]
check_error runs_announce_none {runs::announce 0}
check_error runs_announce_garbled {runs::announce five}
set runs::announced ""
# a deck moved onto a netlist with lines inside the stage: the lines go in
# before the stage's .ends only, and a deck without the netlist fails
set saved_merge $runs::merge
set runs::merge 0
set ::env(SIGNOFF_NETLIST) [file join $runs_test::work stage_netlist.spice]
file mkdir $::env(SIGNOFF_DIR)
set handle [open $::env(SIGNOFF_NETLIST) w]
puts $handle ".subckt other a b\nr1 a b 1k\n.ends\n.subckt stage outp outn sum_p sum_n vcmi vcm xota_cmctl\nr2 outp outn 1k\n.ends"
close $handle
set inside [runs::inside_stage "rx outp sum_p 10g" inside.spice]
check_equal runs_inside_stage_lines {
    set handle [open $inside]
    set text [read $handle]
    close $handle
    list [regexp {r1 a b 1k\n\.ends} $text] [regexp {r2 outp outn 1k\nrx outp sum_p 10g\n\.ends} $text]
} {1 1}
check_error runs_inside_stage_missing_net {
    set handle [open $::env(SIGNOFF_NETLIST) w]
    puts $handle ".subckt stage outp outn\n.ends"
    close $handle
    runs::inside_stage "rx outp sum_p 10g" bad.spice
}
check_equal runs_on_netlist {
    runs::on_netlist "title\n.include $::env(SIGNOFF_NETLIST)\nx1 a b stage" $inside
} "title\n.include $inside\nx1 a b stage"
check_error runs_on_netlist_missing {runs::on_netlist "title\n.include other.spice\n" $inside}
set runs::merge $saved_merge
unset ::env(SIGNOFF_NETLIST)

check_equal runs_slots_released {
    llength [glob -nocomplain -directory $::env(RUN_SLOTS) slot_*]
} 0
check_error runs_slot_count_garbled {
    set ::env(RUN_SLOT_COUNT) many
    set refused [catch {runs::run_all $decks 1} message]
    set ::env(RUN_SLOT_COUNT) 4
    if {$refused} {error $message}
}

file delete -force $runs_test::work
set ::env(PATH) [join [lrange [split $::env(PATH) :] 1 end] :]
unset ::env(SIGNOFF_DIR) ::env(RUNS_TRACE) ::env(RUN_SLOTS) ::env(RUN_SLOT_COUNT)

# ----------------------------------------------------------------------------
# Fixtures around a netlist that holds only some blocks
# ----------------------------------------------------------------------------
set fixture_folder [file join $::root build tests fixtures]
file mkdir $fixture_folder
set saved_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ::env(PDK_ROOT) /kits
set whole [file join $fixture_folder whole.spice]
set handle [open $whole w]
puts $handle ".subckt stage a b\n.ends\n.SUBCKT bias a b\n.ends\n.subckt phases a b\n.ends"
close $handle
set alone [file join $fixture_folder alone.spice]
set handle [open $alone w]
puts $handle ".subckt stage a b\n.ends\n* .subckt bias a b\n.subckt biasx a b\n.ends"
close $handle
check_equal fixtures_none {runs::fixtures /project $whole} {}
check_equal fixtures_both {runs::fixtures /project $alone} [list \
    ".include /project/cells/bias.spice" ".include /project/cells/phases.spice" \
    ".include /kits/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
check_error fixtures_missing {runs::fixtures /project [file join $fixture_folder none.spice]}
if {$saved_pdk eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved_pdk }

# ----------------------------------------------------------------------------
# Merged fingers
# ----------------------------------------------------------------------------
set fingers {* extracted
.subckt stage a b g vssa
X0 a g b vssa sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=1 l=0.15
X1 b g a vssa sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=1 l=0.15
X2 a g b vssa sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=2 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a b 1f
.ends stage}
check_equal merge_two_fingers {
    lsearch -inline [split [runs::merge_fingers $fingers] \n] X0*
} {X0 a g b vssa sky130_fd_pr__nfet_01v8 ad=0.225 as=0.225 pd=1.5 ps=1.5 l=0.15 w=1 m=2 mult=2}
check_equal merge_other_width_kept {
    lsearch -inline [split [runs::merge_fingers $fingers] \n] X2*
} {X2 a g b vssa sky130_fd_pr__nfet_01v8 ad=0.3 as=0.15 pd=2 ps=1 l=0.15 w=2}
check_equal merge_line_count {llength [split [runs::merge_fingers $fingers] \n]} 7
check_equal merge_capacitors_kept {
    llength [lsearch -all -inline [split [runs::merge_fingers $fingers] \n] {[XC][03] a b *}]
} 2
check_error merge_garbled {runs::merge_fingers "X0 a g b vssa sky130_fd_pr__nfet_01v8 w=1 l"}
set sized "xn a on b vssa sky130_fd_pr__nfet_01v8_lvt w={2*w} l=0.15 ad={0.58*w} as={0.58*w}"
check_equal merge_expressions_kept {runs::merge_fingers "$sized\n$sized"} "$sized\n$sized"
check_error merge_already_multiplied {runs::merge_fingers "X0 a g b vssa sky130_fd_pr__nfet_01v8 w=1 m=2"}

# ----------------------------------------------------------------------------
# Merged MIM units
# ----------------------------------------------------------------------------
set units {* extracted
.subckt stage a b c vssa
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 b a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 a c sky130_fd_pr__cap_mim_m3_1 l=3 w=2
X5 a b c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends stage}
set merged_units [split [runs::merge_capacitors $units] \n]
check_equal mim_three_units_one {lsearch -inline $merged_units X0*} \
    {X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2 mf=3 m=3}
check_equal mim_reversed_terminals_kept {lsearch -inline $merged_units X2*} \
    {X2 b a sky130_fd_pr__cap_mim_m3_1 l=2 w=2}
check_equal mim_other_size_kept {lsearch -inline $merged_units X4*} \
    {X4 a c sky130_fd_pr__cap_mim_m3_1 l=3 w=2}
check_equal mim_dummies_one {lsearch -inline $merged_units X6*} \
    {X6 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=2 w=2 mf=2 m=2}
check_equal mim_transistor_kept {lsearch -inline $merged_units X5*} \
    {X5 a b c vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15}
check_equal mim_line_count {llength $merged_units} 8
check_error mim_garbled {runs::merge_capacitors "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w"}
check_error mim_already_multiplied {runs::merge_capacitors "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2"}
check_error mim_no_width {runs::merge_capacitors "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2"}

# only a corner without mismatch merges them
set header [file join $fixture_folder header.spice]
foreach {name text expected} {
    mim_corner_merges    "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0" 1
    mim_sample_keeps     "* ss_cold sample 1\n.param MC_MM_SWITCH=1" 0
} {
    set handle [open $header w]
    puts $handle $text
    close $handle
    check_equal $name {runs::capacitors_mergeable $header} $expected
}
set handle [open $header w]
puts $handle "* nokit\n.param MC_PR_SWITCH=0"
close $handle
check_error mim_header_unread {runs::capacitors_mergeable $header}
check_error mim_header_missing {runs::capacitors_mergeable [file join $fixture_folder none.spice]}

# devices of two subcircuits with the same net names stay apart
set scoped {.subckt one a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 a g b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends one
.subckt two a b
X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 a g b vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends two}
check_equal mim_scopes_apart {runs::merge_capacitors $scoped} $scoped
check_equal merge_scopes_apart {
    llength [lsearch -all -inline [split [runs::merge_fingers $scoped] \n] {X1 *}]
} 2

# one subcircuit defined twice: each definition keeps its devices
set twice {.subckt cell a y vgnd vpwr
X0 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt cell a y vgnd vpwr
X0 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends}
check_equal merge_definitions_apart {
    llength [lsearch -all -inline [split [runs::merge_fingers $twice] \n] {* m=*}]
} 0

# a standard cell's parallel devices without junction sizes stay as they are
set cell_fingers {.subckt inv2 a y vgnd vpwr
X0 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends}
check_equal merge_no_junctions_kept {runs::merge_fingers $cell_fingers} $cell_fingers

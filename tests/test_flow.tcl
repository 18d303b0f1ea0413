# ----------------------------------------------------------------------------
# test_flow.tcl    Figures from excerpts of the flow's reports
# ----------------------------------------------------------------------------

source [file join $::root scripts flow_post.tcl]

proc flow_case {name} {
    return [flow::read_file [file join $::root tests cases flow $name]]
}

# ----------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------
# The clean log counts 1349 and 634 violations in early iterations and 0 at
# the end; the faulty one ends with 2 DRC violations and 1 antenna net
# after a first antenna check of 4.
check_equal flow_route_clean {flow::route_counts [flow_case route_clean.txt]} \
    {drc 0 antenna_nets 0 antenna_pins 0}
check_equal flow_route_last_counts {flow::route_counts [flow_case route_faults.txt]} \
    {drc 2 antenna_nets 1 antenna_pins 3}
check_error flow_route_garbled    {flow::route_counts [flow_case route_garbled.txt]}
check_error flow_route_unfinished {flow::route_counts [flow_case route_unfinished.txt]}
check_error flow_route_missing    {flow::read_file [file join $::root tests cases flow no_such_route.txt]}
check_error flow_route_empty      {flow::route_counts ""}

# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------
set slow_worse [flow::corner_report [flow_case corners_slow_worse.rpt]]
set fast_worse [flow::corner_report [flow_case corners_fast_worse.rpt]]

check_near  flow_corner_slow_setup  {dict get $slow_worse slow setup} 72.516 1e-9
check_near  flow_corner_fast_hold   {dict get $slow_worse fast hold} 0.099 1e-9
check_near  flow_corner_group_worst {dict get $fast_worse fast setup} -1.25 1e-9
check_equal flow_corner_period      {dict get $slow_worse period} 42.03
check_equal flow_corner_period_none {dict get $fast_worse period} none
check_near  flow_corner_core_area   {dict get $slow_worse core} 76201.8 1e-9
check_near  flow_corner_cell_area   {dict get $slow_worse cells} 34117.7 1e-9

# worst of the two corners, either way round
check_near flow_worst_setup_slow {flow::worst $slow_worse setup} 72.516 1e-9
check_near flow_worst_hold_fast  {flow::worst $slow_worse hold} 0.099 1e-9
check_near flow_worst_setup_fast {flow::worst $fast_worse setup} -1.25 1e-9
check_near flow_worst_hold_slow  {flow::worst $fast_worse hold} -0.041 1e-9

check_error flow_corner_missing_section {flow::corner_report [flow_case corners_no_fast_hold.rpt]}
check_error flow_corner_garbled_row     {flow::corner_report [flow_case corners_garbled.rpt]}
check_error flow_corner_empty_table     {flow::corner_report [flow_case corners_empty_table.rpt]}
check_error flow_corner_missing_file    {flow::read_file [file join $::root tests cases flow no_such.rpt]}
check_error flow_corner_empty           {flow::corner_report ""}

# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
set report [flow::report [flow::route_counts [flow_case route_faults.txt]] $slow_worse 480]
check_equal flow_report_violations {regexp -inline -line {^violations = .*$} $report} {{violations = 3}}
check_equal flow_report_setup      {regexp -inline -line {^setup_slack_ns = .*$} $report} {{setup_slack_ns = 72.516}}
check_equal flow_report_hold       {regexp -inline -line {^hold_slack_ns = .*$} $report} {{hold_slack_ns = 0.099}}
check_equal flow_report_clock      {regexp -inline -line {^flow clock: .*$} $report} {{flow clock: closes at 42.03 ns (23.8 MHz)}}
check_equal flow_report_figures    {llength [regexp -all -inline -line {^\S+ = } $report]} 3

set report [flow::report [flow::route_counts [flow_case route_clean.txt]] $fast_worse 480]
check_equal flow_report_setup_fast {regexp -inline -line {^setup_slack_ns = .*$} $report} {{setup_slack_ns = -1.250}}
check_equal flow_report_hold_slow  {regexp -inline -line {^hold_slack_ns = .*$} $report} {{hold_slack_ns = -0.041}}
check_equal flow_report_clean      {regexp -inline -line {^violations = .*$} $report} {{violations = 0}}

# ----------------------------------------------------------------------------
# constraint.sdc    Clock, derates and port budgets of the controller
# ----------------------------------------------------------------------------

current_design anorad_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# fast mode's bench clock, the faster of the two; the corner report sets
# ::trial_period to find the shortest period that the routed block meets
set clock_period 250.0
if {[info exists ::trial_period]} {
    set clock_period $::trial_period
}

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation, cells and nets alike
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clock_period}] $inputs
set_input_delay  -clock clk -min 0.0                          $inputs
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] $outputs
set_output_delay -clock clk -min 0.0                          $outputs

# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the controller
# ----------------------------------------------------------------------------
# Read from a copy in the run folder, beside the SDC, the report script and
# the RTL.

RUN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME          = anorad_ctrl
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(RUN_DIR)/rtl/anorad_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(RUN_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(RUN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit's Liberty nearest the ends of the supply and temperature range.
# It has no 1.98 V corner, so the fast one is at 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# The flow is the sign-off run's last bench. Beside one corner of the
# convert bench (four ngspice runs) on an 8-core machine, the flow bench
# took 939 s on two threads and 566 s on four, with the same slack, clock
# and area, against the 15 minutes a bench may take (runs of the flow
# bench by hand, 2026-12-23).
export OR_SEED   = 1
export NUM_CORES = 4

export POST_FINAL_REPORT_TCL = $(RUN_DIR)/corner_report.tcl

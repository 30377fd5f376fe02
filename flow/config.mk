# OpenROAD-flow-scripts set-up of the March C- self-test controller, read by flow/run.sh.

export DESIGN_NAME = bist_marchc
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(BIST_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BIST_FLOW_DIR)/bist_marchc.sdc

# ABC maps against the typical library only, where cells are about 2.5 times faster than at the
# slow corner, so it is given 40 % of the cycle.
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { print int($(BIST_PERIOD_NS) * 400) }')

# Both extremes are timed and repaired; the typical library stays the synthesis target.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Timing repair after the tree waits until the port budgets have been set against it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BIST_FLOW_DIR)/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# worst paths of each corner, for meas/flow_report.py
export POST_FINAL_REPORT_TCL = $(BIST_FLOW_DIR)/corner_report.tcl

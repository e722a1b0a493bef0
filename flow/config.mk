FLOW_SETUP := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SETUP)/../rtl/cal_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SETUP)/cal_ctrl.sdc

# the flow unsets SDC_FILE before cts, so the post-cts hook finds the constraints here
export CAL_CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 50
export MAKE_TRACKS = $(FLOW_SETUP)/make_tracks.tcl

# clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SETUP)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(FLOW_SETUP)/fastroute.tcl
# the router stops after 30 passes, so a layout that will not converge ends with its count rather than at a time-out
export DETAILED_ROUTE_END_ITERATION = 30
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

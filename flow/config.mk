# Refresh controller on IHP SG13G2

export DESIGN_NAME = refresh_controller
export DESIGN_NICKNAME = refresh_controller
export PLATFORM = ihp-sg13g2

# Sources
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/refresh_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep the SDC path for the hook after the clock tree, where SDC_FILE is no longer set.
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Reuse the access points that global routing stored, because a second pin access costs another 40 s.
# On the same global routes the detailed router gave the same violations at every iteration with and without them.
# The variable replaces the stock arguments, so the end iteration, verbosity and report step are given again.
# An antenna repair after routing would insert diodes without access points, so drop -no_pin_access if 5_2_route.log ever shows a second detailed_route.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Fill, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final timing at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_timing.tcl

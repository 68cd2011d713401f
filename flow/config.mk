export DESIGN_NAME = bitsill_ctrl
export DESIGN_NICKNAME = bitsill_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/bitsill_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners are repaired and reported, the typical one only synthesises
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decaps are not placed as fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Stock ORFS flow of the sequencer on ihp-sg13g2
HELVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = helvane_seq
export DESIGN_NICKNAME = helvane_seq
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(HELVANE_FLOW)/../rtl/helvane_seq.sv
export SDC_FILE           = $(HELVANE_FLOW)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(HELVANE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL    = $(HELVANE_FLOW)/fastroute.tcl

# Repair at both corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HELVANE_FLOW)/fill_before_route.tcl

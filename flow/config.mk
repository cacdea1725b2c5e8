# Lane logic on ihp-sg13g2

# The flow bench gives VERILOG_FILES on the make command line, taken from the RTL list of the logic
# bench, so that the flow and the simulations read the same files.
ifeq ($(strip $(VERILOG_FILES)),)
  $(error VERILOG_FILES is empty: run the flow through benches/flow.py)
endif

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM       = ihp-sg13g2
export DESIGN_NAME    = lane_logic
export DESIGN_NICKNAME = lane_logic

export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script finds the file under its own name
export LANE_SDC_FILE = $(SDC_FILE)

# Synthesis
# Read the SystemVerilog through slang, the reader that the lint uses
export SYNTH_HDL_FRONTEND = slang

# Give ABC the W period directly instead of the platform's guess from the SDC text
export ABC_CLOCK_PERIOD_IN_PS = 3200

# Both Liberty corners in every OpenROAD step, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast

# Floorplan and placement
# A loose core leaves room for the buffers that timing repair adds (about a third of the cells)
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Align the tracks with the cell pins (CoreSite is 0.48 by 3.78, nine tracks of 0.42 a row)
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the leaf clusters, and the root needs its own buffers
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree only once the SDC has been read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)post_cts.tcl

# Over-repair hold a little, because the fast corner is repaired against estimated parasitics
export HOLD_SLACK_MARGIN = 0.05

# Repair every failing end point, not only the worst
export TNS_END_PERCENT = 100

# Hold back 30% of every routing layer in global routing, so that detailed routing converges quickly
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# Fill with filler cells only, without decaps. The fill goes in ahead of detailed routing, which
# then routes clean around it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)fill.tcl

# Slack of each corner on its own, and the worst paths of the slow corner
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)corners.tcl

export DESIGN_NAME = wesel_seq
export DESIGN_NICKNAME = wesel_seq
export PLATFORM = ihp-sg13g2

# run.sh exports the project root and the folder of its run-time Tcl
export VERILOG_FILES = $(WESEL_ROOT)/rtl/wesel_seq.sv
export SDC_FILE = $(WESEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# 8 for Wesel, 10 for Wesel10
SEQUENCER_WIDTH ?= 8
export VERILOG_TOP_PARAMS = WIDTH $(SEQUENCER_WIDTH)

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_TCL_DIR)/make_tracks.tcl

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_TCL_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

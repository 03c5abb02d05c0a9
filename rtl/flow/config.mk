FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cavpa_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../cavpa_sar.sv)
export SDC_FILE      = $(FLOW_DIR)cavpa_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
# The flow repairs hold without the 5% derate that the slack is read with.
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The stock power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.65

# CLOCK TREE
# Liberty's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# prio_encoder on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME = prio_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/prio_encoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Put the core on the 0.48 um x 0.42 um track grid, so that the cell pins stay on tracks. The core
# is about 60 um on a side because the stock grid needs 54 um in each direction for its TopMetal straps.
export DIE_AREA = 0 0 95.52 95.76
export CORE_AREA = 17.76 17.64 77.76 78.12
export PLACE_DENSITY = 0.55

# align the tracks with the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep every clock net within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave the decap cells out and place the fillers before detailed routing, where they route clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fillers.tcl

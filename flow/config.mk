# Sequencer on the IHP SG13G2 standard cells
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = chemcap_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/chemcap_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Clock tree
# The Liberty's fanout limit of 8 binds the clock nets too, so a leaf cluster
# takes 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's own tracks run off the cell rows on Metal1, Metal3 and Metal5.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Reports for chemcap.flow_report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# taffrail_ctrl on the stock ORFS flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = taffrail_ctrl
export DESIGN_NICKNAME = taffrail_ctrl
export PLATFORM = ihp-sg13g2

# Sources, read by read_slang as the logic checks do
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/taffrail_ctrl.sdc

# SDC_FILE is unset by the clock tree step, so post_cts.tcl reads this name
export TAFFRAIL_SDC = $(FLOW_DIR)/taffrail_ctrl.sdc

# Repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree: the library's fanout limit of 8 binds clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2

# ABC aims at the fdiv cycle less its uncertainty, the shortest full-cycle budget
export ABC_CLOCK_PERIOD_IN_PS = 6250

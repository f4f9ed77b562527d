export PLATFORM = asap7
export DESIGN_NAME = cpll_ctrl
export DESIGN_NICKNAME = cpll_ctrl

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# the co-simulation wrapper is no part of the layout
export VERILOG_FILES = $(filter-out %/cpll_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(FLOW_DIR)constraint.sdc

# synthesis at the slow corner, timing and repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# area mapping: about 300 fewer cells, which shortens detailed routing by about a fifth
export ABC_AREA = 1

# floorplan and placement. padding of one or two sites either side of each cell cuts the pin access step of
# global and of detailed routing from about two minutes each to 20 s
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN = 0

# global routing layers and their adjustment
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# repair
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# the SDC is read again once the tree is built, so that port budgets count from the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CPLL_CONSTRAINTS = $(FLOW_DIR)constraint.sdc

# slack at each corner on the routed layout, read by the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_slack.tcl
export SKIP_REPORT_METRICS = 1

export NUM_CORES ?= 1

# Stock ORFS flow of the sequencer and correction adder

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = shortcycle_logic
export DESIGN_NICKNAME = shortcycle_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,sequencer.sv correction.sv shortcycle_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SHORTCYCLE_SDC = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 666700

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is 100 um square, because the platform's power ring does not fit a smaller one.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1

# routing
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED = 1

# Decap cells break rule M1.b of the kit's DRC deck, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# hooks
export MAKE_TRACKS = $(FLOW_DIR)/shortcycle.tcl
export POST_CTS_TCL = $(FLOW_DIR)/shortcycle.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/shortcycle.tcl

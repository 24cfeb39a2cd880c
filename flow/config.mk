# pll_logic on ihp-sg13g2: design configuration for the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

# RTL through the built-in slang frontend; rtl/cosim is the ngspice wrapper
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time every stage at both Liberty corners of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Map against the slow corner, where setup binds, at the fb period
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 6500

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the project's SDC, so that the port budgets
# are taken from the built tree (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PLL_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps. The flow places it after detailed routing, because
# the antenna diodes that the router's repair adds need free sites
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

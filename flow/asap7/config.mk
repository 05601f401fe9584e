export PLATFORM    = asap7
export DESIGN_NAME = gusedge_ctrl

export GUSEDGE_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# SOURCES
# Yosys's own read_slang takes the SystemVerilog; no plugin is loaded.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(GUSEDGE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GUSEDGE_ROOT)/flow/asap7/gusedge_ctrl.sdc

# The SDC is read again after the clock tree, when SDC_FILE is no longer set.
export GUSEDGE_SDC = $(SDC_FILE)

# CORNERS
# Synthesis maps at the slow corner; placement and routing repair both.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Port budgets count from the built tree, so repair after the tree waits for the SDC to be read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GUSEDGE_ROOT)/flow/asap7/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

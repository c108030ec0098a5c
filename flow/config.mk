# ============================================================================
# config.mk             Stock flow settings for the trim logic
# ============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = trim_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# Hot slow and cold fast views, the nearest to the array's ss_hot and
# ff_cold corners, so that setup and hold are repaired where they bind.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.10

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The logic is a row along the far end of the array, so the core is wide.

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 0.25
export PLACE_DENSITY     = 0.55

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

export POST_CTS_TCL = $(FLOW_DIR)/names.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED    = 42
export NUM_CORES ?= 3

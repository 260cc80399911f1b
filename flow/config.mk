# ==============================================================================
# config.mk : ORFS settings for ermis_ctrl on asap7
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = ermis_ctrl
export DESIGN_NICKNAME    = ermis_ctrl

# The d_cosim wrapper is for ngspice only
export VERILOG_FILES      = $(filter-out %/ermis_ctrl_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Synthesis maps at the slow corner, and every later step times and repairs
# at both. Recursive assignments, because the platform's lists are set after
# this file is read.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 20

# The tree's own repair is replaced by a hook that first reads the SDC again
# with the tree built, so that the port delays count from the registers' mean
# clock arrival. ORFS unsets SDC_FILE before that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export ERMIS_SDC          = $(FLOW_DIR)/constraint.sdc

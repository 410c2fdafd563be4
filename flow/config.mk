# ------------------------------------------------------------------------------
# config.mk  ORFS settings of the VCO counter
# ------------------------------------------------------------------------------

FLOW_SOURCE := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = vco_counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_SOURCE)../rtl/vco_counter.sv
export SDC_FILE        = $(FLOW_SOURCE)constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Standard cells only, so the pad libraries stay out of the corner lists.
export LOAD_ADDITIONAL_FILES = 0
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export ABC_CLOCK_PERIOD_IN_PS = 33333

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The stock power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA        = 0 0 150 150
export CORE_AREA       = 20 20 130 130
export PLACE_DENSITY   = 0.40

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree, so leaves hold at most 8 sinks.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for topaz_seq
# ------------------------------------------------------------------------------
TOPAZ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ==============================================================================
# Design
# ==============================================================================
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = topaz_seq
export DESIGN_NICKNAME    = topaz_seq
export VERILOG_FILES      = $(TOPAZ_ROOT)/rtl/topaz_seq.sv
export SDC_FILE           = $(TOPAZ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ==============================================================================
# Floorplan and placement
# ==============================================================================
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.45

# ==============================================================================
# Clock tree and routing
# ==============================================================================
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT    = 100
export NUM_CORES          = 2

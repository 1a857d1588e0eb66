# =============================================================================
# config.mk   ORFS design configuration of freq_counter
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# =============================================================================
# Design
# =============================================================================

export DESIGN_NAME     = freq_counter
export DESIGN_NICKNAME = freq_counter
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(ROOT_DIR)/rtl/freq_counter.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# ORFS takes ABC's target from the SDC as written, in ns here, and ABC reads
# it in ps, so the period is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 6667

# =============================================================================
# Corners
# =============================================================================

# The stock flow repairs only the corner of LIB_FILES, so both extremes are
# given to it. LIB_FILES stays typical for synthesis.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# =============================================================================
# Floorplan and placement
# =============================================================================

export DIE_AREA        = 0 0 100 100
export CORE_AREA       = 10 10 90 90
export PLACE_DENSITY   = 0.50

# =============================================================================
# Repair and routing
# =============================================================================

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Two threads, since simulations share the machine
export OR_SEED            = 42
export NUM_CORES          = 2

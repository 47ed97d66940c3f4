# ==============================================================================
# config.mk  Stock-flow settings of the test-mode counter
# ==============================================================================

# COUNTER_ROOT is the project's root, given by flow/counter_flow.py
export DESIGN_NAME     = qvco_counter
export DESIGN_NICKNAME = qvco_counter
export PLATFORM        = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/qvco_counter.sv
export SDC_FILE      = $(COUNTER_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_ARGS = -noabc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

# the slowest and fastest of the kit's views near 1.62 V and 1.98 V
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 10 10 100 100
export PLACE_DENSITY = 0.50

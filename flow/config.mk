# ============================================================================
# config.mk   OpenROAD flow settings for the test counter
# ============================================================================
# MINROC_ROOT is passed in by flow/run.sh.

export DESIGN_NAME     = minroc_counter
export DESIGN_NICKNAME = minroc_counter
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
export VERILOG_FILES      = $(MINROC_ROOT)/rtl/minroc_counter.sv
export SDC_FILE           = $(MINROC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both. Slow matches
# slow_cold (ss, 1.62 V, -40 C) and fast matches fast_hot (ff, 1.98 V, 85 C)
# as closely as the kit's Liberty files allow.
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
export SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
export NUM_CORES         = 2

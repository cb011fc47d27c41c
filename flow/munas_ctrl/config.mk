# ============================================================================
# config.mk  ORFS design settings for munas_ctrl on sky130hd
# ============================================================================
# MUNAS_ROOT is set by the flow script to the project root.
export DESIGN_NAME     = munas_ctrl
export DESIGN_NICKNAME = munas_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MUNAS_ROOT)/rtl/munas_ctrl.sv
export SDC_FILE           = $(MUNAS_ROOT)/flow/munas_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# At 1.6 V the cold library is slower than the 100 C one, so it is the slow corner.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

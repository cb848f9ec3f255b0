# ================================================================
# config.mk  towrel_ctrl in the stock OpenROAD flow on sky130hd
# ================================================================

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TOWREL_ROOT     := $(abspath $(FLOW_CONFIG_DIR)/..)
LIBERTY_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = towrel_ctrl
export DESIGN_NICKNAME    = towrel_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(TOWREL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/towrel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders stay out of abc, which would map them to slow ripple chains.
export SYNTH_ARGS = -noabc

# ---------------------------------------------------------------- corners

# Both ends lie outside the 1.71 to 1.89 V range, so they bound it. Cold
# is the slower end at 1.60 V in this kit's Liberty.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and repair

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100
export OR_SEED            = 20261221

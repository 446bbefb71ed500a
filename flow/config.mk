# ============================================================================
# config.mk   OpenROAD flow settings of the calibration logic
# ============================================================================

FLOW_FILES := $(dir $(abspath $(DESIGN_CONFIG)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = ocola_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_FILES)ocola_cal.sv
export SDC_FILE           = $(FLOW_FILES)constraint.sdc

# slang elaborates the enum state type and always_ff to the language
# standard, where Yosys's own reader covers SystemVerilog only in part.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

# Both corners are listed because the stock flow otherwise repairs at the
# typical Liberty alone. The kit has no view at 1.71 V or 85 C, so the
# nearest views outside the supply and temperature range are used.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and run
# ----------------------------------------------------------------------------

# The die is fixed, because at 30 % utilisation a met4 strap fell on the
# core's right edge and its vias broke met3 spacing to the pins beside it.
# This die leaves the last strap 5 um inside the core.
export DIE_AREA         = 0 0 125 125
export CORE_AREA        = 5 5 120 120
export NUM_CORES        = 2

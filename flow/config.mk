# Calibration logic on sky130hd, read by the OpenROAD flow scripts
export DESIGN_NAME     = coetherm_cal
export DESIGN_NICKNAME = coetherm_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(COETHERM_ROOT)/rtl/coetherm_cal.sv
export SDC_FILE           = $(COETHERM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
# The slow corner is the cold one, because at 1.6 V the cells are slower cold than hot.
# It left 2 ns less setup slack on the routed logic than ss_100C_1v60.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 40
# A 4 um margin keeps the pins clear of the power vias. With the default 1 um, a via stack at
# the core edge sat 0.1 um from a met3 pin and detailed routing could not clear the spacing.
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The flow's own LVS target fails as installed and is never run here.
# LVS of the logic belongs to sign-off (Magic and netgen).

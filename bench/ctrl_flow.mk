# ----------------------------------------------------------------------------
# ctrl_flow.mk  ORFS design settings of ook_ctrl
# ----------------------------------------------------------------------------

export DESIGN_NAME       = ook_ctrl
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(PROJECT_ROOT)/rtl/ook_ctrl.sv
export SDC_FILE          = $(PROJECT_ROOT)/bench/ctrl_flow.sdc

# corners
# The kit has no 0 C or 70 C views, so its extremes at the nearest supplies are used.
CELL_LIBS                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is larger than six cells need, so that the kit's met4 and met5 straps fit.
export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5 5 45 45
export PLACE_DENSITY     = 0.3

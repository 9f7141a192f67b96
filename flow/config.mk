export DESIGN_NAME     = ttd_ctrl
export DESIGN_NICKNAME = ttd_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ttd_ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's slowest and fastest Liberty around the 1.62 to 1.98 V control supply
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# Two straps of the kit's met4 and met5 grid (27 um pitch) must land on the core.
export DIE_AREA   = 0 0 70 70
export CORE_AREA  = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.5

export EQUIVALENCE_CHECK = 0

export DESIGN_NAME     = eurvane_cal
export DESIGN_NICKNAME = eurvane_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(EURVANE_ROOT)/rtl/eurvane_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EURVANE_ROOT)/flow/eurvane_cal.sdc

# CORNERS
# Supply 1.62 to 1.98 V over -40 to 125 C: the nearest views in the kit
LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die spans two of the grid's met4 and met5 straps (pitch 27 um).
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.5

export OR_SEED = 1

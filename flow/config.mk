export DESIGN_NAME = kolstep_trim_sar
export DESIGN_NICKNAME = kolstep_trim_sar
export PLATFORM = sky130hd

KOLSTEP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(KOLSTEP_FLOW_DIR)/../rtl/kolstep_trim_sar.sv
export SDC_FILE = $(KOLSTEP_FLOW_DIR)/constraint.sdc

# timing corners
# At these supplies the kit's cells are slowest cold and fastest hot, so the two files
# bound the macro's ss_cold and ff_hot corners.
KOLSTEP_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KOLSTEP_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KOLSTEP_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is set by hand because the block is about 800 um2 of cells, and the core must
# still hold one met4 and one met5 strap of the platform's 27 um power grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.55

export OR_SEED = 1

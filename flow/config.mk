export DESIGN_NAME = ldo_seq
export PLATFORM    = sky130hd

export LDO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(LDO_ROOT)/rtl/ldo_seq.sv
export SDC_FILE      = $(LDO_ROOT)/flow/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(LDO_ROOT)/flow/pad_tie_cells.tcl
export PRE_CTS_TCL          = $(LDO_ROOT)/flow/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LDO_ROOT)/flow/pad_tie_cells.tcl

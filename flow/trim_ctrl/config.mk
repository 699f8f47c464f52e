# trim_ctrl on sky130hd

TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_PROJECT_ROOT := $(abspath $(TRIM_FLOW_DIR)/../..)
TRIM_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_PROJECT_ROOT)/rtl/trim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/trim_ctrl.sdc

# Slow and fast corners
# VCCD runs from 1.60 to 1.95 V. At 1.60 V the kit's ss cells are slower at -40 C than at 100 C, and the kit has
# no hd Liberty above 100 C, so the cold ss corner is the slow one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with 100 ps to spare
export HOLD_SLACK_MARGIN = 0.1

# Map for area, since the 500 ns period leaves ample slack on every path
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

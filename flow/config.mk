# komtra_ctrl on sky130hd, run from $FLOW_HOME by flow/flow.py

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = komtra_ctrl
export DESIGN_NICKNAME = komtra_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# The flow would copy the SDC's first period (13.333, in ns) here as ps.
export ABC_CLOCK_PERIOD_IN_PS = 13333

# slow and fast corners
# At 1.60 V the kit's ss cells are slower at -40 C than at 100 C (nand2_1 by a
# quarter at a mid-table point), so the slow corner takes the cold view. No view is
# at 125 C.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, repair and threads
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export NUM_CORES = 2

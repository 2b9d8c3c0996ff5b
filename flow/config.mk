# trim_sequencer on sky130hd, for the stock ORFS flow (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/trim_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# About 150 cells. The core is sized for the power grid's met4 and met5 straps (27 um pitch),
# not for the cells.
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.4

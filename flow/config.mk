export DESIGN_NAME = dac_logic
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_DIR := $(PROJECT_DIR)/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/dac_logic.sdc

# the flow erases SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name
export DAC_LOGIC_SDC = $(FLOW_DIR)/dac_logic.sdc

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# port buffers
export BUFFER_PORTS_ARGS = -inputs
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/output_buffers.tcl

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# slack of each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export OR_SEED = 1

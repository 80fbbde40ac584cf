FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = ocaqps_ctrl
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/ocaqps_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ocaqps_ctrl.sdc

# CORNERS
# The slow and fast views bracket the supply (1.62 to 1.98 V) and temperature (0 to 70 C) ranges.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# At 30 % and 0.5 the detailed router spent 13 minutes on five stubborn spacing violations among
# the packed cells; at 20 % and 0.3 it finishes clean in two.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.3

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# ORFS design configuration of touwave_ctrl on ihp-sg13g2

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = touwave_ctrl
export DESIGN_NICKNAME = touwave_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/touwave_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/touwave_ctrl.sdc

# The flow unsets SDC_FILE after synthesis, so the hook after the clock tree
# reads the constraints under this name.
export TOUWAVE_SDC = $(LOGIC_DIR)/touwave_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LOGIC_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/post_cts.tcl

# fill, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/corner_slack.tcl

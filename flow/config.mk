# ORFS design configuration of the sinc3 decimator on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)/sinc3.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners, because the stock flow repairs one corner
# only and the slack is judged at slow and at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, and routing is faster on these
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells among the fill can break M1.b on IHP, so only plain fill is used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

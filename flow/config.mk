FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sleep_seq.sv $(PROJECT_ROOT)/rtl/sram_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The flow erases SDC_FILE before CTS, so the post-CTS hook reads the path under this name.
export CONSTRAINT_SDC = $(SDC_FILE)

# CORNERS
# The kit's own views replace the platform's older copies, so the flow times what sign-off reads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree must keep to it as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Port delays follow the built tree, so repair waits for the SDC to be read again after CTS.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# No decap cells in the fill, because with them the routed block was not clean on this flow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

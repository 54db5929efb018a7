# Wake-up sequencer through the stock OpenROAD flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is erased before the post-CTS hook, which reads the constraints under this name
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

export WORK_HOME = $(PROJECT_DIR)/build/flow

# LIBRARY CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring wants a core of 100 um or more and 20 um around it. Die and
# core edges sit on the 0.48 um site and 0.42 um track grid, and the core on
# whole 3.78 um rows, which the floorplan would otherwise snap inwards.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty caps fanout at 8, on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The stock arguments without dummy loads: the final report's clock picture
# stops on a dummy load's unconnected output and never exits.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill without decap cells, placed before detailed routing so that the router checks it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export OR_SEED = 42

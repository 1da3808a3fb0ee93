FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = trim_logic
export PLATFORM = ihp-sg13g2
export NUM_CORES = 2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim.sv $(PROJECT_ROOT)/rtl/trim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# both corners repaired at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built on the main gated clock alone. The free clock reaches only the synchroniser's
# gate, which clocks the two synchroniser flops and the main gate, and every buffer on the free clock
# would draw current at each edge in power-down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets core.gclk \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# The kit's decap cells are left out of the fillers, which the flow places after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

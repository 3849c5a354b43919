# rota_ring flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = rota_ring
export DESIGN_NICKNAME = rota_ring
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rota_ring.sv
export SDC_FILE = $(FLOW_DIR)/rota_ring.sdc
export SYNTH_HDL_FRONTEND = slang

# Threads
export NUM_CORES = 2
export YOSYS_MAX_THREADS = 2
export SYNTH_SLANG_ARGS = --threads 1

# Timing corners
# Without CORNERS the stock flow times and repairs the typical library alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is larger than the logic needs, because the stock power grid puts a pair of
# TopMetal straps 13.6 um in from the ring and needs 53.6 um of width for them.
export DIE_AREA = 0 0 91.68 98.28
export CORE_AREA = 17.76 18.9 73.92 79.38
export PLACE_DENSITY = 0.4

# Clock tree
# The Liberty fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Put the tracks on the cells' own grid, because the platform's tracks miss it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

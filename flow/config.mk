FIEREF_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = fieref_test
export PLATFORM = ihp-sg13g2

# Every output stays in the project's build folder.
export WORK_HOME = $(FIEREF_ROOT)/build/flow

# SOURCES
export VERILOG_FILES = $(FIEREF_ROOT)/rtl/fieref_test.sv
export SDC_FILE = $(FIEREF_ROOT)/flow/fieref_test.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs one corner unless both are given. Slow is 1.08 V and fast 1.32 V, the
# ends of VDDD.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock grid's TopMetal1 straps need a core over 54 um wide: at 50 % the core was
# 50 um and the grid failed (PDN-0185).
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FIEREF_ROOT)/flow/make_tracks.tcl
export IO_CONSTRAINTS = $(FIEREF_ROOT)/flow/pins.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FIEREF_ROOT)/flow/fastroute.tcl

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# THREADS
export NUM_CORES ?= 2

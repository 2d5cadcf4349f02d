flow_dir := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = gj_sequencer
export DESIGN_NICKNAME = gj_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/gj_sequencer.sv
export SDC_FILE = $(flow_dir)/gj_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The library's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# These tracks sit on the cells' grid, which the platform's do not, and cut routing time
# to a third.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

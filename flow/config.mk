FLOW_SOURCES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dac_ctrl
export DESIGN_NICKNAME = dac_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/dac_ctrl.sv
export SDC_FILE = $(FLOW_SOURCES)/dac_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The 1.2 V cells at the ends of the DVDD range (1.08 V hot, 1.32 V cold).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Fill goes in after detailed routing. Decap cells carry Metal1 inside the row that
# the router never saw, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KITE_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

# DESIGN
export DESIGN_NAME = kite_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KITE_ROOT)/rtl/kite_table_pkg.sv $(KITE_ROOT)/rtl/kite_sar.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/kite_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# PLACEMENT
# Two sites of padding leave the detailed router room for pin access on Metal2. Without them
# routing took twice the CPU time, spent on Metal2 shorts and spacing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# FILL
# No decap cells, because the fill goes in after detailed routing and decaps are clean only when
# placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

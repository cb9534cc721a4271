FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KITE_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

# DESIGN
export DESIGN_NAME = kite_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(KITE_ROOT)/rtl/kite_table_pkg.sv $(KITE_ROOT)/rtl/kite_sar.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/kite_sar.sdc
export SYNTH_HDL_FRONTEND = slang
# The area script, because the speed script's duplicated logic toggled a third more.
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast

# FLOORPLAN
# The table storage more than tripled the cell area. At 40 % the wires are short enough for DP's
# 2 ns budget; 50 % routed in a fifth more CPU time with the same figures.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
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
# CTS buffers the free clock and the table's gated clock only. Each other gate drives at most
# eight flops, which it does directly. Latency balancing is off: it padded the free-running
# branch (cycle counter and comparator flop) with delay buffers to the gated branches' latency,
# which cost 1.4 ns of DP's 2 ns budget and a third of the clock power. Small buffers, because
# the stock choice of sg13g2_buf_16 drew 2.3 uW each at 16 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
	-sink_clustering_size 16 -no_insertion_delay -clk_nets {CLK table_clock} \
	-buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4

# ROUTING
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# FILL
# No decap cells, because the fill goes in after detailed routing and decaps are clean only when
# placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

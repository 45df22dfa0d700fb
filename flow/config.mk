export DEMWAKE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = demwake_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DEMWAKE_FLOW)/../rtl/demwake_seq.sv
export SDC_FILE           = $(DEMWAKE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs timing at both ends, not only at the typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# Sixteen rows of 3.78 um inside the 17.5 um margin that the power ring needs. The stock grid
# needs about 55 um of core in x and y for its first stripes.
export CORE_AREA = 17.76 17.64 75.36 78.12
export DIE_AREA  = 0 0 93.12 95.76

export PLACE_DENSITY = 0.55

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the tree, and clk reaches nine flops.
export CTS_CLUSTER_SIZE  = 4
export CTS_BUF_DISTANCE  = 100

# Hold repair aims 0.1 ns above zero at both corners, to leave room for a different extraction.
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export MAKE_TRACKS   = $(DEMWAKE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DEMWAKE_FLOW)/fastroute.tcl

# FILL
# Decap cells are left out of the fill, a known trap of this kit in the stock flow. No metal fill
# is drawn, because the route report comes before it and the extraction does not read it.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DEMWAKE_FLOW)/fill_before_route.tcl
export USE_FILL             = 0

export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(DESIGN_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The block stands below its column's macro, within its width: a die 78 um wide, with 89 sites of
# core between margins of at least the platform's 17.5 um, which hold the power ring. Thirteen
# rows put the synthesised cells on 86% of the core (96% with the repair and clock buffers) and
# close with 1759 ns of setup slack, 0.18 ns of hold slack and no violations in a block of
# 78 by 85.54 um. Twelve rows overflow in global placement.
export DIE_AREA = 0 0 78 85.54
export CORE_AREA = 17.76 18.9 60.48 68.04
export PLACE_DENSITY = 0.95
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 take the site and row pitches,
# and global routing a layer adjustment of 0.3.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

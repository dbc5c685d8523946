# wake_seq through the stock flow on sg13g2_stdcell

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(DESIGN_DIR)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS

# Timing corners
# The flow repairs both in one session, and corner.tcl then judges each one
# with only its own Liberty loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is sized for the power ring and one pair of TopMetal stripes, not
# for the twenty-odd cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3
export IO_CONSTRAINTS = $(DESIGN_DIR)/io.tcl

# The platform's tracks miss the cells' grid. These match it and route in
# about a third of the time.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler only, because decap cells placed after detailed routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

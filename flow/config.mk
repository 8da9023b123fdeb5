# Sequencer flow settings

export DESIGN_NAME = sf_sequencer
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Read the RTL with slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sf_clock_gate.sv $(PROJECT_ROOT)/rtl/sf_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_SOURCE)/sf_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# Time the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
# Pack the cells closely, which shortens the select nets of the tap multiplexer and the gated shift-clock tree
# whose delay every other clock branch is padded to
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl

# Keep every clock-tree leaf within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the clock tree from small buffers, because every branch but the shift clock's switches each cycle
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Repair timing once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME = aer_rx
export DESIGN_NICKNAME = aer_rx
export PLATFORM = ihp-sg13g2

AER_RX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
AER_RX_ROOT := $(abspath $(AER_RX_FLOW)/../..)

export VERILOG_FILES = $(AER_RX_ROOT)/rtl/aer_rx.sv
export SDC_FILE = $(AER_RX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(AER_RX_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(AER_RX_FLOW)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AER_RX_FLOW)/post_cts.tcl
export AER_RX_SDC = $(SDC_FILE)

# FILL
# Decap cells are kept out of the filler, because inserted after detailed routing they are not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

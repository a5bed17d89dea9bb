export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BAYSTEER_ROOT)/rtl/decoder.sv
export SDC_FILE = $(BAYSTEER_ROOT)/flow/decoder.sdc

# the platform repairs at the typical Liberty unless both corners are given
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(BAYSTEER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BAYSTEER_ROOT)/flow/fastroute.tcl

# the platform list adds decap cells, which are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

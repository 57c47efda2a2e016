# Trim logic on sg13g2_stdcell

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../logic/trim_sar.sv
export SDC_FILE = $(DESIGN_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners, with hold margin for the check's 5% derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan, with the core corner on the site grid (0.48 by 0.42 um)
export DIE_AREA = 0 0 150 150
export CORE_AREA = 19.2 18.9 130.56 130.62
export PLACE_DENSITY = 0.5

# Tracks on the cell grid. An empty FASTROUTE_TCL drops the platform's layer
# adjustment of 0.05 in favour of ROUTING_LAYER_ADJUSTMENT.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells without decaps, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

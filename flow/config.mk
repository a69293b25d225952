# DESIGN

export DESIGN_NAME = dhalo_logic
export PLATFORM = ihp-sg13g2
export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,dhalo_logic.sv dhalo_trim.sv dhalo_overload.sv dhalo_encoder.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/dhalo_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

# FLOORPLAN AND PLACEMENT

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# TIMING CORNERS

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

export OR_SEED = 1

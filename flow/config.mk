# Decoder flow configuration

export DESIGN_NAME = decoder
export DESIGN_NICKNAME = tauquad_decoder
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Read the SystemVerilog source through the slang front end built into Yosys
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decoder.sv
export SYNTH_HDL_FRONTEND = slang

# Constraints, also under a name of their own, because SDC_FILE is unset after the clock tree
export SDC_FILE = $(FLOW_SOURCE)/constraints.sdc
export DECODER_SDC = $(FLOW_SOURCE)/constraints.sdc

# Liberty at the slow and fast corners, typical for synthesis
# Take the kit's own files, because the platform's copies are an older revision (0.1.3 against 0.1.4).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_SOURCE)/pins.tcl

# Set routing tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree from the constraints sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the worst slack at each corner on the extracted layout
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl

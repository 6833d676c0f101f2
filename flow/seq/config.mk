# Sequencer flow configuration
SEQ_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dibor_seq
export DESIGN_NICKNAME = dibor_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_DIR)/../../rtl/dibor_seq.sv
export SDC_FILE = $(SEQ_DIR)/constraint.sdc

# Repair at both corners with the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(SEQ_DIR)/make_tracks.tcl

# Clock tree
# Liberty limits every cell to a fanout of 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SEQ_DIR)/fastroute.tcl

# Filler cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Synthesis
# Yosys then runs ABC once for each call on a script file (see yosys.sh)
export YOSYS_EXE = $(SEQ_DIR)/yosys.sh

export DESIGN_NAME     = goolic_counter
export DESIGN_NICKNAME = goolic_counter
export PLATFORM        = ihp-sg13g2

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/goolic_counter.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

export NUM_CORES = 2

# CORNERS
# The platform carries older copies of the kit's Liberty files, so the flow repairs
# against the kit's own.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# The platform's tracks miss the cells' pin grid, which made routing four times slower.
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on clock nets too. At 100 um between buffers the
# root of clk_ref drove 16 branches, so buffers go in every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# FINISH
# Decap cells put in after routing can break Metal1 spacing to the wires (M1.b), so the
# rows get plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

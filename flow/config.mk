# roatix_ctrl on ihp-sg13g2, for the stock flow in $(FLOW_HOME) (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = roatix_ctrl
export DESIGN_NICKNAME = roatix_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(foreach m,gray_counter dlf fcal lockdet seq dcc_trim regs roatix_ctrl,$(RTL_DIR)/$(m).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/roatix_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# the kit's own Liberty, repaired at both corners
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.65
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The port budgets hold against the built tree, so the repair after CTS runs
# in POST_CTS_TCL once the SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ROATIX_SDC = $(SDC_FILE)

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid; fillers without the kit's decap cells
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

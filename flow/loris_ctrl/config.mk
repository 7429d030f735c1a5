# loris_ctrl through the stock flow on ihp-sg13g2; run.tcl sets LORIS_ROOT and WORK_HOME
export DESIGN_NAME = loris_ctrl
export PLATFORM = ihp-sg13g2

export LORIS_FLOW = $(LORIS_ROOT)/flow/loris_ctrl
export VERILOG_FILES = $(LORIS_ROOT)/rtl/loris_ctrl.sv
export SDC_FILE = $(LORIS_FLOW)/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# The stock flow repairs one corner unless it is given both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die, core inside the supply ring
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(LORIS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LORIS_FLOW)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

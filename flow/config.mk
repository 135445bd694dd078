export DESIGN_NAME = oriel_ctrl
export DESIGN_NICKNAME = oriel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ORIEL_ROOT)/rtl/oriel_ctrl.sv
export SDC_FILE = $(ORIEL_ROOT)/flow/oriel_ctrl.sdc

# both library corners; the flow repairs setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# the Liberty fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# decap cells break the kit's M1.b rule
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export MAKE_TRACKS = $(ORIEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ORIEL_ROOT)/flow/fastroute.tcl

export NUM_CORES = 1
export OR_SEED = 7

export POST_FINAL_REPORT_TCL = $(ORIEL_ROOT)/flow/corner_report.tcl

export DESIGN_NAME = dawpa_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dawpa_logic.sv
export SDC_FILE = $(DESIGN_DIR)/dawpa_logic.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair and report both corners, slow at 1.08 V and 125 C, fast at 1.32 V and -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

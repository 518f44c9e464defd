# Bacrys control logic on the stock flow

export DESIGN_NAME = bacrys_ctrl
export DESIGN_NICKNAME = bacrys_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# Sources in the order of rtl/Makefile
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,bacrys_pkg.sv bacrys_sync.sv bacrys_reset_sync.sv \
  bacrys_sigma_delta.sv bacrys_ref_domain.sv bacrys_ref_monitor.sv bacrys_search.sv \
  bacrys_track.sv bacrys_seq.sv bacrys_regs.sv bacrys_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# Timing by corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = corr_trim
export DESIGN_NICKNAME = corr_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/corr_trim.sv $(PROJECT_DIR)/rtl/corr_trim_sar.sv
export SDC_FILE = $(FLOW_DIR)/corr_trim.sdc

# skips the generic abc in yosys' synth pass; the flow's own abc run maps to the kit's cells
export SYNTH_ARGS = -noabc

# both corners are loaded and repaired, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells, a known trap on this kit when they are placed after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export OR_SEED = 7

# tomeli_cal: ORFS design configuration
export DESIGN_NAME = tomeli_cal
export PLATFORM    = ihp-sg13g2
export DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(DESIGN_DIR)/tomeli_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/tomeli_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a block inside the analog macro: no supply ring, straps for the macro's grid
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl
export CORE_MARGIN = 3
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75

# tracks on the cell grid; lighter global-route derating
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

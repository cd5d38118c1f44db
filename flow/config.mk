export NECSTEP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = necstep_logic
export DESIGN_NICKNAME = necstep_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NECSTEP_ROOT)/rtl/necstep_logic.sv \
                       $(NECSTEP_ROOT)/rtl/therm_decode.sv \
                       $(NECSTEP_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NECSTEP_ROOT)/flow/necstep_logic.sdc

# the platform reads the period from a literal in the SDC, which this one does not have
export ABC_CLOCK_PERIOD_IN_PS = 10000

# repair at both libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(NECSTEP_ROOT)/flow/make_tracks.tcl

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(NECSTEP_ROOT)/flow/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

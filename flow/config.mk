export DESIGN_NAME = rxfe_ctrl
export DESIGN_NICKNAME = rxfe_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/..)

CTRL_RTL ?= $(CTRL_ROOT)/rtl/rxfe_ctrl.sv
export VERILOG_FILES = $(CTRL_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/rxfe_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# libraries
CTRL_LIB_DIR = $(PLATFORM_HOME)/$(PLATFORM)/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES = $(CTRL_LIB_DIR)/sg13g2_stdcell_typ_1p50V_25C.lib
export PWR_NETS_VOLTAGES = VDD 1.5

# the stock grid's TopMetal straps need a core at least 54 um across, both ways
export DIE_AREA = 0 0 94 94
export CORE_AREA = 17.5 17.5 76.5 76.5
export PLACE_DENSITY = 0.6

# tracks on the cell grid, because the platform's own miss it and slow the router down
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repair stops once every path reaches this margin, so it sets the fast corner's
# worst hold slack. The delay cells it adds take about a sixth of the core.
export HOLD_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

# fill goes in after detailed routing, where decap cells are not clean on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

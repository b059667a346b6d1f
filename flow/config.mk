# tx_logic on ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM = ihp-sg13g2

# SystemVerilog through Yosys' built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# ABC maps with the typical Liberty, about twice as fast as the slow one, so
# it gets half the period and keeps the xor trees shallow.
export ABC_CLOCK_PERIOD_IN_PS = 1600

# both Liberty corners through every repair step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# Cells spread to half the row area leave detailed routing fewer Metal2 shorts and spacing
# violations to clear.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5

# One free site each side of a cell, so that the Via1 pads of two neighbours never sit on
# adjacent Metal2 tracks. Global placement takes the same padding, so that the timing-driven
# placement is not undone by legalisation.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 holds on the clock tree too. Repeaters every 200 um leave one
# buffer level fewer than at 100 um, and the lane outputs carry the whole insertion delay into
# their half period to the first rank.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200

# clock pin under the tree's root, and outputs straight from their registers
export PRE_IO_PLACEMENT_TCL = $(FLOW_DIR)pin_placement.tcl
export BUFFER_PORTS_ARGS = -inputs

# tracks on the cells' own grid, and lighter routing congestion
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b beside the fill, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES ?= 2

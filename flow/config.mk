PROJECT_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(PROJECT_FLOW)))

export DESIGN_NAME = cal_ctrl
export PLATFORM = ihp-sg13g2

# DESIGN
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv $(PROJECT_ROOT)/rtl/cal_ctrl_select.sv
# DEC selects the next codes in cal_ctrl_select, which its keep_hierarchy
# attribute keeps out of the deeper logic, because DEC arrives late in the
# cycle. The module's name is mangled on reading, so SYNTH_KEEP_MODULES can't
# name it.
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# Synthesis maps to the typical view, and every later step repairs at both
# extremes, because the stock flow repairs one corner otherwise.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core origin sits on the site grid (0.48 by 0.42 um), so the tracks
# below meet the cell pins.
export DIE_AREA = 0 0 140.16 137.34
export CORE_AREA = 17.76 17.64 122.4 119.7
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_FLOW)/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

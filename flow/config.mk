# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk, from the project's root

# paths
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export DESIGN_NAME = trim_ctl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_ctl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_ctl.sdc
# benches/flow.py gives each run its own WORK_HOME; by hand everything still lands under build/
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow/make

# synthesis
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring takes a 20 um margin round the core, and its TopMetal stripes (75.6 um pitch) a core of
# 100 um; the logic fills 3,300 um2 of it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too: leaves of 8 at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# hold repaired to 0.1 ns before routing, so that the routed wires' changes leave it met
export HOLD_SLACK_MARGIN = 0.1

# route
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# The kit's DRC finds rule M1.b broken at the decap cells: fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# the only seed of the flow
export OR_SEED = 1

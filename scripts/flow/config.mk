# sequencer through the ORFS flow on ihp-sg13g2, run by scripts/flow/run.sh

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = kavnotch_sequencer
export PLATFORM = ihp-sg13g2

# The RTL uses functions and SystemVerilog literals, which the slang front end reads.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 33860

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The platform's power grid needs a core of about 55 um or more for its TopMetal1 stripes.
export CORE_UTILIZATION = 15
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers without decap cells, as the IHP notes of signoff's closing help advise
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

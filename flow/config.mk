# Self-test controller on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(PROJECT_ROOT)/rtl/selftest.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The platform's Liberty is an older revision, so the flow reads the kit's, as the final timing does.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of at least 100 um with 20 um to the die edge.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Routing grid on the cells' pitches
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 7

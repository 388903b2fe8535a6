# Haclamp pad ring example on ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HACLAMP_DIR = $(PROJECT_ROOT)/build/gds/base

export DESIGN_NAME = haclamp_ring
export DESIGN_NICKNAME = haclamp_ring
export PLATFORM = ihp-sg13g2

# Chip top, controller and the cell's Verilog view as a black box
export VERILOG_FILES = $(PROJECT_ROOT)/flow/ring.sv $(PROJECT_ROOT)/rtl/selftest.sv $(HACLAMP_DIR)/haclamp.v
export SYNTH_BLACKBOXES = haclamp
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/ring.sdc

# Pad libraries, the kit's before the cell's
# The platform appends its I/O files after the design's, and the cell's LEF names the site that
# the kit's I/O LEF defines, so the example turns that off and lists every file itself.
export LOAD_ADDITIONAL_FILES = 0
export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/sg13g2_io.lef $(PLATFORM_DIR)/lef/bondpad_70x70.lef \
                         $(HACLAMP_DIR)/haclamp.lef
export ADDITIONAL_GDS = $(PLATFORM_DIR)/gds/sg13g2_io.gds $(PLATFORM_DIR)/gds/bondpad_70x70.gds \
                        $(HACLAMP_DIR)/haclamp.gds
export ADDITIONAL_SLOW_LIBS = $(PLATFORM_DIR)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PLATFORM_DIR)/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib
export ADDITIONAL_TYP_LIBS = $(PLATFORM_DIR)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib

# Pad ring from the platform's own script
# Each row lists its pads left to right (north, south) or bottom to top (east, west).
export FOOTPRINT_TCL = $(PLATFORM_DIR)/pad.tcl
export IO_SOUTH_PINS = sg13g2_IOPad_analog_a sg13g2_IOPad_clk sg13g2_IOPad_rst_n sg13g2_IOPad_start \
                       sg13g2_IOPad_iovdd_south sg13g2_IOPad_iovss_south
export IO_EAST_PINS = sg13g2_IOPad_analog_b sg13g2_IOPad_iovdd_east sg13g2_IOPad_iovss_east sg13g2_IOPad_vdd
export IO_NORTH_PINS = sg13g2_IOPad_busy sg13g2_IOPad_done sg13g2_IOPad_pass
export IO_WEST_PINS = sg13g2_IOPad_stuck_off sg13g2_IOPad_stuck_on sg13g2_IOPad_slow_release sg13g2_IOPad_vss

# Floorplan
# The ring takes 320 um from each die edge (seal ring offset, bond pad and pad cell), and the
# core area sits on the core site grid.
export DIE_AREA = 0 0 1200 1200
export CORE_AREA = 350.4 351.54 849.6 846.72

export OR_SEED = 7

# ----------------------------------------------------------------------
#  config.mk               Flow settings of the central block
# ----------------------------------------------------------------------

# The map files and MAKE_TRACKS go on the make command line (make
# block), because the platform sets the map files with a plain = after
# this file is read.

export DESIGN_NAME     = central
export DESIGN_NICKNAME = central
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT   := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES = $(BLOCK_DIR)/central.v
export SDC_FILE      = $(BLOCK_DIR)/central.sdc

# Library cells
OC_CELLS := oc_clkinv_1 oc_dlatp_1
export ADDITIONAL_LEFS      = $(OC_CELLS:%=$(PROJECT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS  = $(OC_CELLS:%=$(PROJECT)/lib/typ_1p20V_25C/%.lib)
export ADDITIONAL_SLOW_LIBS = $(OC_CELLS:%=$(PROJECT)/lib/slow_1p08V_125C/%.lib)
export ADDITIONAL_GDS       = $(OC_CELLS:%=$(PROJECT)/build/block/gds/%.gds)

# Floorplan
# The core starts 42 sites from the die origin, so every site lies on
# the 0.48 um Metal2 grid. The power ring needs a core of 100 um or more.
export DIE_AREA  = 0 0 144.0 144.0
export CORE_AREA = 20.16 20.16 123.84 123.84

export PLACE_DENSITY = 0.65

# Decap cells break M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

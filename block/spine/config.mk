# ORFS design folder for the spine ring (block/spine/spine.v), platform ihp-sg13g2.
# Run through zith.block (WORK_HOME under build/block/); never from inside this folder.
export DESIGN_NAME = spine
export PLATFORM    = ihp-sg13g2

SPINE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ZITH_ROOT := $(abspath $(SPINE_DIR)/../..)

export VERILOG_FILES       = $(SPINE_DIR)/spine.v
export SDC_FILE            = $(SPINE_DIR)/constraint.sdc
export ADDITIONAL_LEFS     = $(ZITH_ROOT)/views/zith.lef
export ADDITIONAL_GDS      = $(ZITH_ROOT)/build/gds/zith_th22_1.gds
export ADDITIONAL_TYP_LIBS = $(ZITH_ROOT)/views/zith_tt_1p20V_27C.lib

# Supplies are connected before the floorplan; nothing is dont_touch (common/pre_floorplan.tcl).
export PRE_FLOORPLAN_TCL = $(SPINE_DIR)/../common/pre_floorplan.tcl

# The kit's grid needs a core of about 54 um; this 24 um core takes the reduced grid of pdn.tcl.
export DIE_AREA  = 0 0 59.04 59.22
export CORE_AREA = 17.28 17.01 41.76 42.21
export PDN_TCL   = $(SPINE_DIR)/../common/pdn.tcl

# Decap cells break M1.b in the kit's DRC: fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

export PLACE_DENSITY    = 0.35
export GPL_TIMING_DRIVEN = 0

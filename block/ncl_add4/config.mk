# ORFS design folder for ncl_add4 (block/ncl_add4/ncl_add4.v), platform ihp-sg13g2.
# Run through zith.block (WORK_HOME under build/block/); never from inside this folder.
# The kit-built comparison runs the same config with FLOW_VARIANT=kit_built and its own VERILOG_FILES.
export DESIGN_NAME = ncl_add4
export PLATFORM    = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ZITH_ROOT := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES       ?= $(BLOCK_DIR)/ncl_add4.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc
export ADDITIONAL_LEFS     = $(ZITH_ROOT)/views/zith.lef
export ADDITIONAL_GDS      = $(ZITH_ROOT)/build/gds/zith_a32oi_1.gds $(ZITH_ROOT)/build/gds/zith_th22_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_th22n_1.gds $(ZITH_ROOT)/build/gds/zith_th23_1.gds
export ADDITIONAL_TYP_LIBS = $(ZITH_ROOT)/views/zith_tt_1p20V_27C.lib

# Supplies are connected before the floorplan; nothing is dont_touch (common/pre_floorplan.tcl says why).
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/../common/pre_floorplan.tcl

# Core sized by utilisation, so the kit-built variant gets the room it needs; 20.16 um from core to
# die edge keeps the Metal3 I/O pins clear of the ring's vias (17.28 um gave one M3.b).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 20.16
export PDN_TCL           = $(BLOCK_DIR)/../common/pdn.tcl

# Decap cells break M1.b in the kit's DRC: fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

export PLACE_DENSITY     = 0.6
export GPL_TIMING_DRIVEN = 0

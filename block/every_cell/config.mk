# ORFS design folder for every_cell (block/every_cell/every_cell.v), platform ihp-sg13g2.
# Run through zith.block (WORK_HOME under build/block/); never from inside this folder.
export DESIGN_NAME = every_cell
export PLATFORM    = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ZITH_ROOT := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES       = $(BLOCK_DIR)/every_cell.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc
export ADDITIONAL_LEFS     = $(ZITH_ROOT)/views/zith.lef
export ADDITIONAL_GDS      = $(ZITH_ROOT)/build/gds/zith_a31oi_1.gds $(ZITH_ROOT)/build/gds/zith_a32oi_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_a33oi_1.gds $(ZITH_ROOT)/build/gds/zith_nand5_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_nor5_1.gds $(ZITH_ROOT)/build/gds/zith_o31ai_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_o32ai_1.gds $(ZITH_ROOT)/build/gds/zith_th22_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_th22d_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_th22n_1.gds $(ZITH_ROOT)/build/gds/zith_th23_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_th33_1.gds
export ADDITIONAL_TYP_LIBS = $(ZITH_ROOT)/views/zith_tt_1p20V_27C.lib

# Supplies are connected before the floorplan; nothing is dont_touch (common/pre_floorplan.tcl).
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/../common/pre_floorplan.tcl

# The kit's grid needs a core of about 54 um; this 33.6 x 30.24 um core (70 sites x 8 rows, about 45 %
# used after placement) takes the reduced grid of pdn.tcl. Core to die 20.16 um left and right (the
# Metal3 I/O pins clear the ring's vias; 17.28 um gave one M3.b on gcd_zith), 22.68 um below and above
# (the core's edges on the 3.78 um rows, where the floorplan would snap them).
export DIE_AREA  = 0 0 73.92 75.6
export CORE_AREA = 20.16 22.68 53.76 52.92
export PDN_TCL   = $(BLOCK_DIR)/../common/pdn.tcl

# Decap cells break M1.b in the kit's DRC: fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

export PLACE_DENSITY     = 0.5
export GPL_TIMING_DRIVEN = 0

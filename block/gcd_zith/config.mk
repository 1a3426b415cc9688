# ORFS's gcd (platform ihp-sg13g2) with every combinational zith cell offered to synthesis. The
# Verilog and SDC are read from ORFS at run time. Run through zith.block (WORK_HOME under build/block/).
#   FLOW_VARIANT=kit_only: the same run without our LEF, GDS and Liberty, for comparison.
export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = gcd_zith
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ZITH_ROOT := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc

# ORFS's own gcd sets SWAP_ARITH_OPERATORS=1 (and with it OPENROAD_HIERARCHICAL=1): synthesis then
# maps with `abc_new` and a GIA-only script, which took no zith_a32oi_1 on gcd (and gave 16 % less
# area than the default). The default `abc` with abc_speed.script, which every design without that
# option gets, took it: this run asks which of our cells a user's default flow uses.
export TNS_END_PERCENT = 100

ifneq ($(FLOW_VARIANT),kit_only)
export ADDITIONAL_LEFS     = $(ZITH_ROOT)/views/zith.lef
# the layout of every cell synthesis may take: the combinational ones (the threshold gates are dont_use)
export ADDITIONAL_GDS      = $(ZITH_ROOT)/build/gds/zith_a31oi_1.gds $(ZITH_ROOT)/build/gds/zith_a32oi_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_a33oi_1.gds $(ZITH_ROOT)/build/gds/zith_nand5_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_nor5_1.gds $(ZITH_ROOT)/build/gds/zith_o31ai_1.gds \
                             $(ZITH_ROOT)/build/gds/zith_o32ai_1.gds
export ADDITIONAL_TYP_LIBS = $(ZITH_ROOT)/views/zith_tt_1p20V_27C.lib
endif

# The threshold gates are statetable cells: ABC's read_lib skips them (no `function`) and dfflibmap
# maps only ff/latch groups, so synthesis takes none today (a run offering them gave the same netlist);
# dont_use keeps it so for every step of the flow, whatever a later Liberty says.
export DONT_USE_CELLS += zith_th22_1 zith_th22d_1 zith_th22n_1 zith_th23_1 zith_th33_1

# A fixed floorplan, so the die does not move with the synthesis result. Core 105.6 x 102.06 um
# (220 sites x 27 rows, about 56 % used after placement): the kit's power grid needs 54 um or more.
# Core to die 19.2 um left and right (the I/O pins clear the ring's via pads; 17.28 um gave an M3.b),
# 22.68 um below and above (the floorplan snaps the core's lower edge to the 3.78 um rows).
export DIE_AREA  = 0 0 144.0 147.42
export CORE_AREA = 19.2 22.68 124.8 124.74

# Fill cells only, as the other blocks (decaps have broken M1.b in the kit's DRC); no metal fill:
# the sign-off DRC runs without the density rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

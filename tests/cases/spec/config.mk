# A block config that follows the spec; the spec tests doctor one line of it at a time.
export DESIGN_NAME = spine
export PLATFORM    = ihp-sg13g2
export SDC_FILE            = $(SPINE_DIR)/constraint.sdc
export ADDITIONAL_LEFS     = $(ZITH_ROOT)/views/zith.lef
export ADDITIONAL_GDS      = $(ZITH_ROOT)/build/gds/zith_th22_1.gds
export ADDITIONAL_TYP_LIBS = $(ZITH_ROOT)/views/zith_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(ZITH_ROOT)/views/zith_ss_1p08V_125C.lib

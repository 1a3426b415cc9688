# ncl_add4: no clock (NCL, 4-phase). The environment of the block's ports; values from spec/sdc.json
# (tests/test_10_spec.py compares). Path and handshake budgets are applied on the loop-free timing view
# (zith.loopfree), not here: the routed netlist has loops that OpenSTA would cut where it likes.
current_design ncl_add4

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay 0.2 [all_inputs]
set_output_delay 0.2 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

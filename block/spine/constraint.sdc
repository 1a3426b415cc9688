# spine: no clock (asynchronous ring). The environment of the block's ports; values from spec/sdc.json
# (tests/test_10_spec.py compares). The budgets are applied on the loop-free timing view
# (zith.loopfree, loop-closing pins in loops.json), where OpenSTA has no loop to cut.
current_design spine

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay 0.2 [all_inputs]
set_output_delay 0.2 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every_cell: no clock (combinational, no loop). The environment of the block's ports; values from
# spec/sdc.json (tests/test_10_spec.py compares). The path budget is applied on the timing view of
# zith.loopfree; the design has no loops.json, so that view is the routed netlist itself and a loop
# OpenSTA had to cut would fail the timing.
current_design every_cell

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay 0.2 [all_inputs]
set_output_delay 0.2 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# spine: no clock (asynchronous ring). Path-delay limits only; values from spec/sdc.json (a test checks).
current_design spine

# The loop cut we choose: gate0 B->X closes the forward ring, c0 B->Y and c1 B->Y close the two
# handshake loops that do not pass through gate0. These disables alone do not move OpenSTA's own
# cut (it levelizes ignoring them); zith.block.sta_ring checks that OpenSTA cut exactly these arcs.
set_disable_timing -from B -to X [get_cells gate0]
set_disable_timing -from B -to Y [get_cells {c0 c1}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay 0.2 [all_inputs]
set_output_delay 0.2 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]

# A constraint file that follows spec/sdc.json, with variables as block SDCs use them; the spec tests
# doctor one value of it at a time.
current_design spine
set io_delay 0.2
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.006 [all_outputs]
set_input_delay $io_delay [all_inputs]
set_output_delay 0.2 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

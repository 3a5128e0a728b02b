# The block has no clock: a virtual clock times port to port
create_clock -name virtual_clock -period 2.0
set_input_delay 0.0 -clock virtual_clock [all_inputs]
set_output_delay 0.0 -clock virtual_clock [all_outputs]
set_driving_cell -lib_cell inv_x1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

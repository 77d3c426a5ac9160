# matcher: a virtual clock bounds the compare from the ports

current_design matcher

# The code and reference are launched and match is taken by registers outside the block, on a
# 100 MHz clock that does not enter it yet. Each side gets 2 ns, the compare the other 6 ns.
create_clock -name code_clock -period 10.0
set_input_delay 2.0 -clock code_clock [all_inputs]
set_output_delay 2.0 -clock code_clock [all_outputs]

# ports: driven like a bijou_buf_2 output, loaded like four bijou_inv_1 inputs
set_driving_cell -lib_cell bijou_buf_2 -pin X [all_inputs]
set_load 0.0135 [all_outputs]

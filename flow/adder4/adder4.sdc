# ==============================================================================
# adder4.sdc        drive and load of the adder block ports
# ==============================================================================
# The block has no clock. Inputs arrive with the slew of the Verilog models'
# table point, and each output drives a few pins of the library.

set_input_transition 0.25 [all_inputs]
set_load             0.01 [all_outputs]

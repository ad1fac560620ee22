# lapwing_ctrl constraints

# Clock
create_clock -name phi2 -period 100 [get_ports phi2]
set_clock_uncertainty 0.5 [get_clocks phi2]

# Inputs and outputs
set_input_delay 20 -clock phi2 [get_ports {rst_n test[*]}]
set_output_delay 20 -clock phi2 [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# Derate
# Set the 5% derate here, because sky130hd has no derate of its own and the
# flow carries this file into every stage's constraints.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

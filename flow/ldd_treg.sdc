current_design ldd_treg

# test clock
create_clock -name TCK -period 20.0 [get_ports TCK]
set_clock_uncertainty -setup 0.2 [get_clocks TCK]
set_clock_uncertainty -hold 0.05 [get_clocks TCK]

# tester drive and pin loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tester timing against TCK at the pin: inputs move 1 to 4 ns after the
# edge, and outputs must settle 4 ns before the next edge and hold 0.5 ns
# past it for the strobe
set inputs [get_ports {RST_N SHIFT UPDATE SDI}]
set_input_delay -clock TCK -max 4.0 $inputs
set_input_delay -clock TCK -min 1.0 $inputs
set_output_delay -clock TCK -max 4.0 [all_outputs]
set_output_delay -clock TCK -min -0.5 [all_outputs]

# derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

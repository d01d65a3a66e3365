# Calibration logic, 1 MHz clock from phi1 delayed 20 ns
current_design coetherm_cal

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]
set_clock_transition 2 [get_clocks clk]

# en clears through its synchroniser and recal has its own, so neither is timed
set_false_path -from [get_ports {en recal}]

# The comparator is strobed at the end of phi2, 30 ns before the next clock edge, and
# we allow 5 ns for its decision and latch.
set_input_delay 975 -clock clk [get_ports dec]
set_input_delay 200 -clock clk [get_ports {trim_force trim_value[*]}]
set_output_delay 200 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

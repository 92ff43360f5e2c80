create_clock -name clk -period 416.667 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The latches of a comparator pair settle 2 ns after their clock edge, and up to 10 ns at 1 mV of
# overdrive at the slow corner. Stage 1 fires on the falling edge and stage 2 on the rising one.
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports {d1h d1l}]
set_input_delay -clock clk -clock_fall -max 12.0 [get_ports {d1h d1l}]
set_input_delay -clock clk -min 2.0 [get_ports {d2h d2l}]
set_input_delay -clock clk -max 12.0 [get_ports {d2h d2l}]

# soc from the sequencer, which takes P4's falling edge just after the rising edge
set_input_delay -clock clk -min 2.0 [get_ports soc]
set_input_delay -clock clk -max 12.0 [get_ports soc]

# reset from a pad, timed for recovery and removal
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk -max 20.0 [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# code and valid to logic on the same clock
set_load 0.02 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]

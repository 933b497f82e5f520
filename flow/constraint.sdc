current_design sequencer

set clock_period 10.0
set port_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# rst_n is taken as released in step with clk, so its recovery and removal are timed like data
set_input_delay $port_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

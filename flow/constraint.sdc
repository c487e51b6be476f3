# seisense controller constraints

# Clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port groups
set host_inputs [get_ports {rst_n host_ce host_we host_addr[*] host_fill host_din[*] code_override_en code_override[*]}]
set host_outputs [get_ports {host_dout[*] host_valid ready cal_done cal_fail cal_code[*]}]
set core_inputs [get_ports {mem_dout[*]}]
set core_outputs [get_ports {mem_ce mem_we mem_addr[*] mem_fill mem_din[*] mem_code[*]}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $host_inputs $core_inputs]
set_load 0.01 $host_outputs
set_load 0.02 $core_outputs
set_max_transition 1.5 [current_design]

# Host side
# The host launches and captures on the rising edge. The pins that feed the memory reach registers
# on the falling edge, so those inputs have half a period less 4 ns.
set_input_delay -clock clk -max 4.0 $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs
set_output_delay -clock clk -max 4.0 $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# Core side
# The request pins are launched on the falling edge and the core takes them on the rising edge,
# 2 ns ahead for its address decode and held 0.5 ns after.
set_output_delay -clock clk -max 2.0 $core_outputs
set_output_delay -clock clk -min -0.5 $core_outputs

# Read data is valid at most 5 ns after the rising edge (the access time) and holds until the
# next access senses, which is at least 0.5 ns after the edge at the fast corner.
set_input_delay -clock clk -max 5.0 $core_inputs
set_input_delay -clock clk -min 0.5 $core_inputs

# Derates of 5 %, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

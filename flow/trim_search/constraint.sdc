set period 10.0
create_clock -name clk -period $period [get_ports clk]

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# HOST INPUTS
set host_inputs [get_ports {start rst_n}]
set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs

# MACRO PINS
# The macro latches CE, WE, A, D and TRIM on the falling edge. Q follows that edge by at most
# the specification's 4.0 ns access limit.
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports {mem_ce mem_we mem_addr[*] mem_d[*] mem_trim[*]}]
set_output_delay -clock clk -clock_fall -min -0.2 [get_ports {mem_ce mem_we mem_addr[*] mem_d[*] mem_trim[*]}]
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {mem_q[*]}]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {mem_q[*]}]

# RESULT OUTPUTS
set_output_delay -clock clk -max 2.0 [get_ports {busy done code[*] first_code[*] guard_short failure}]
set_output_delay -clock clk -min 0.0 [get_ports {busy done code[*] first_code[*] guard_short failure}]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Both clocks, asynchronous to each other, and every port constrained
create_clock -name clk_a -period 10 [get_ports clk_a]
create_clock -name clk_b -period 10 [get_ports clk_b]
set_clock_groups -asynchronous -group clk_a -group clk_b
set_input_delay 2 -clock clk_a [get_ports {d rst_n}]
set_output_delay 2 -clock clk_a [get_ports q_a]
set_output_delay 2 -clock clk_b [get_ports q_b]

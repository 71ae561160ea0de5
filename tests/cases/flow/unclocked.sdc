# clk_b left without a clock, so its two registers are unclocked and their data pins unconstrained
create_clock -name clk_a -period 10 [get_ports clk_a]
set_input_delay 2 -clock clk_a [get_ports {d rst_n}]
set_output_delay 2 -clock clk_a [get_ports {q_a q_b}]

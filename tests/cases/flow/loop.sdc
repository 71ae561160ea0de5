# Every port constrained against a virtual clock, so that the loop is the only complaint
create_clock -name virtual -period 10
set_input_delay 1 -clock virtual [get_ports a]
set_output_delay 1 -clock virtual [get_ports y]

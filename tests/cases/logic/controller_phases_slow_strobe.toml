# The phase sweep with a strobe path of 4.4 ns, as at the slow corner
scenario = "phases"

[training]
strobe_delay_ns = 4.4

[testbench]
phase_ns = 0.0
phase_step_ns = 0.5
phase_count = 20

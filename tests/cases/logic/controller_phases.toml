# The controller's DQS phase swept across a word clock against the gate opening
scenario = "phases"

[testbench]
phase_ns = 0.0
phase_step_ns = 0.5
phase_count = 20

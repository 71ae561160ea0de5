# Glitches on the code line: one code bit, two code bits (parity still good) and the stop bit
scenario = "code_glitch"

[testbench]
override_pd = 21
override_pu = 10

# A code bit dropped from the line (a one, so parity and stop bit pass) and a missed start bit
scenario = "code_shift"

[testbench]
override_pd = 21
override_pu = 10
drop_bit = 0

# VREF without its start-up path, rising with the divider's own 340 ns time constant
scenario = "calibration"

[calibration]
crossing_pd = 12.4
crossing_pu = 12.7
vref_tau_ns = 340.0

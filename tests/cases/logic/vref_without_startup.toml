# VREF without its start-up path, rising with the divider's own 340 ns time constant. The first hold is made
# on an unsettled reference, so the held codes must reach the settled model's by 512 word clocks and the
# pads must follow.
scenario = "calibration"

[calibration]
crossing_pd = 12.4
crossing_pu = 12.7
vref_tau_ns = 340.0

[expect]
first_hold_settled = false

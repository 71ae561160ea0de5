# VREF's start-up path three times slower than designed, so VREF is still 3.6 % low when the sequencer
# releases the path and finishes with the divider's own 340 ns time constant. The start-up wait must cover
# it: the first hold and the codes sent to the pads must equal the settled model's.
scenario = "calibration"

[calibration]
crossing_pd = 12.4
crossing_pu = 12.7
vref_tau_ns = 30.0

# A comparator that answers at random within 12 mV of its threshold, which covers about one code. The held
# codes must lie within one code of the crossing and stay put.
scenario = "calibration"

[calibration]
crossing_pd = 12.5
crossing_pu = 12.5
band_mv = 12.0
seed = 29
crossing_tolerance = 1.0

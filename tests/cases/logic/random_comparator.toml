# A comparator that answers at random within 12 mV of its threshold, which covers about one code
scenario = "calibration"

[calibration]
crossing_pd = 12.5
crossing_pu = 12.5
band_mv = 12.0
seed = 29
code_tolerance = 1

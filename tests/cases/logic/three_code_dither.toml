# A comparator with 10 mV of hysteresis, so that code 12 (pull-down) and code 13 (pull-up) answer by the
# direction they are approached from. Both loops settle into a three-code dither and must hold its centre,
# one code above what a two-code dither would give.
scenario = "calibration"

[calibration]
crossing_pd = 11.8
crossing_pu = 12.8
hysteresis_mv = 10.0

# Legs that need a little more than code 31: the end code is held with cal_fail
scenario = "calibration"

[calibration]
crossing_pd = 31.4
crossing_pu = 31.6

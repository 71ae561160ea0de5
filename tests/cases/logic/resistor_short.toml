# External resistor shorted: the mirrors run to their limits, both loops hold code 31 with cal_fail
scenario = "calibration"

[calibration]
external = "short"

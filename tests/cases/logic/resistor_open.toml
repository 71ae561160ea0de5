# External resistor open: no mirrored current, both loops walk to code 0 and hold it with cal_fail
scenario = "calibration"

[calibration]
external = "open"

# 10 us of idle on the fast corner's replicas: held codes, pad codes and cal_fail untouched
scenario = "idle"

[calibration]
crossing_pd = 5.4
crossing_pu = 6.2
vdd = 1.89

[testbench]
idle_ns = 10000

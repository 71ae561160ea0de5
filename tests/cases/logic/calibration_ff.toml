# Calibration on replicas like the fast corner's, codes near 5
scenario = "calibration"

[calibration]
crossing_pd = 5.4
crossing_pu = 6.2
offset_pd_mv = -0.3
offset_pu_mv = 0.2
vdd = 1.89

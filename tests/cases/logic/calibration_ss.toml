# Calibration on replicas like the slow corner's, codes near 20
scenario = "calibration"

[calibration]
crossing_pd = 20.6
crossing_pu = 19.3
offset_pd_mv = 0.5
offset_pu_mv = -0.4
vdd = 1.71

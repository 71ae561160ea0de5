# Calibration on replicas like the typical corner's, codes near 12
scenario = "calibration"

[calibration]
crossing_pd = 12.4
crossing_pu = 12.7
offset_pd_mv = 0.3
offset_pu_mv = -0.2

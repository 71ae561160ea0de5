# Held codes drift under continuous writes: pads load only in hold windows, one leg a window
scenario = "code_windows"

[testbench]
drift_pd = 2.2
drift_pu = -1.7
bursts = 200

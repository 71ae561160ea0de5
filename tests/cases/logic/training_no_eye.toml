# No code passes: training ends with the no-eye status
scenario = "training"

[training]
eyes = []

# The longest eye runs into the top code, so training takes the shorter whole eye
scenario = "training"

[training]
eyes = [[40, 60, 4], [80, 127, 5]]

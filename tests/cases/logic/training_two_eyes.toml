# Two whole eyes, the lower one shorter but within three quarters of the longer: the lower one wins,
# and its even length checks that the centre rounds down
scenario = "training"

[training]
eyes = [[10, 41, 3], [60, 100, 4]]

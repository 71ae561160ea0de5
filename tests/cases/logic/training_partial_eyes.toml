# Two partial eyes, cut by both ends of the code range, around a whole one. The eye at code 0 is long
# enough to qualify if the ends were not excluded.
scenario = "training"

[training]
eyes = [[0, 35, 3], [48, 90, 4], [103, 127, 5]]

# Pairs of write bursts, the second taken as soon as the logic allows
scenario = "back_to_back"

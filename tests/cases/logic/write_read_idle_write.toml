# Write, read, write, idle, write, with the first word after each compared
scenario = "traffic"

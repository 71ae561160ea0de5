# From power-up with every input unknown until reset, through training, a write and a read
scenario = "reset"

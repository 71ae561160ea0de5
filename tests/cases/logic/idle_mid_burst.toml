# Idle requested while a 16-word burst is arriving, then a clean burst after the idle exit
scenario = "idle_mid_burst"

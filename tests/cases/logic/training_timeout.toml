# The controller stops answering training requests after 20 bursts: training times out
scenario = "training"

[testbench]
answer_bursts = 20

[expect]
train_status = 3

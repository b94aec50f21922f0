# Corners with faults for the block runner tests

[[corner]]
name = "garbled"
process = "ss"
vdd = "one point oh eight"
temp = 0
params = {vpp = 3.0}

[[corner]]
name = "wrong_process"
process = "nokit"
vdd = 1.08
temp = 0
params = {vpp = 3.0}

[[corner]]
name = "no_vpp"
process = "tt"
vdd = 1.2
temp = 27

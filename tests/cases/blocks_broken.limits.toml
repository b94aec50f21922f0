# A corner table cut short

[[corner]]
name = "tt"
process = "tt"
vdd 1.2
temp = 27
params = {vpp = 3.3}

[[corner]]
name = "tt"
process = "typical"
vdd = 0.700
temp = 27
params = {rsh_tm1 = 0.018, rsh_tm2 = 0.011}

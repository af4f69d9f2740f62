[[corner]]
name = "tt"
process = "tt"
vdd = 0.700
temp = "27"
params = {rsh_tm1 = 0.018, rsh_tm2 = 0.011}

[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.5
temp = 27

[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.55
temp = 27

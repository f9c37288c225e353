kind = "cells"

[[corner]]
name = "tt_027C_0v50"
process = "tt"
vdd = 0.5
temp = 27

[[corner]]
name = "ss_n40C_0v50"
process = "ss"
volts = 0.5
temp = -40

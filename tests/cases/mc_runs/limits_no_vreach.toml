kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "mismatch_yield"
figure = "mc.reach"
min = 0.95
statistic = "mean"
samples = 40
at = {vin = 0.40, iload = 100e-9, ratio = 3}

[[corner]]
name = "ss_0"
process = "ss"
vdd = 1.2
temp = 0
res = "low"
cap = "mid"

* an nfet and a pfet whose channel terminals are both free, as a boosted switch's are
.subckt pump VIN VOUT VSS
X0 nd ng ns VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 pd pg ps VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
.ends pump

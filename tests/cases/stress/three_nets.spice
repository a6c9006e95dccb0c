* a transistor with a net left out
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends pump

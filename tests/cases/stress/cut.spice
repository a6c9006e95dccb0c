* cut before the end of the subcircuit
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

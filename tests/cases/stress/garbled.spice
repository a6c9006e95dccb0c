* a card that is neither a device nor a parasitic
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
L0 d1 VSS 1n
.ends pump

* a 3.3 V device, which the specification gives no rating for
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
.ends pump

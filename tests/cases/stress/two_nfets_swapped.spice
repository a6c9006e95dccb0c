* the same two nfets, listed the other way round
.subckt pump VIN VOUT VSS
X1 d2 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
.ends pump

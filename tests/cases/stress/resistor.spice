* two nfets and a delay stage's xhigh_po lane, as Magic writes them
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X1 d2 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X2 d1 d2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=11
Cw0 d1 d2 1.2e-16
.ends pump

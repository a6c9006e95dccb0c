* two nfets and a MIM capacitor, as Magic writes them
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X1 d2 g2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X2 d1 d2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d1 d2 1.2e-16
Cw1 g1 VSS 3.4e-16
.ends pump

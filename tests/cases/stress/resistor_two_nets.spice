* an xhigh_po lane with its body terminal cut off
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 d1 d2 sky130_fd_pr__res_xhigh_po_0p35 l=11
.ends pump

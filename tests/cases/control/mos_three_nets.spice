* small_cell, extracted by Magic
.subckt small_cell VOUT VSS A Y
X0 Y A VSS sky130_fd_pr__nfet_01v8 ad=0.1428 pd=1.52 as=0.0714 ps=0.76 w=0.42 l=0.15
X1 Y A VOUT VOUT sky130_fd_pr__pfet_01v8_hvt ad=0.2856 pd=2.36 as=0.2856 ps=2.36 w=0.84 l=0.3
X2 Y mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=11
X3 mid VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=9
Cw0 Y A 1.5f
Cw1 VSS Y 2e-15
Cw2 A VOUT 0.25f
.ends

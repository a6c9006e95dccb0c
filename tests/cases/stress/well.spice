* a pfet in a well of its own, as the boost pfets sit
.subckt pump VIN VOUT VSS
X0 VOUT g well well sky130_fd_pr__pfet_01v8_hvt ad=0.1428 pd=1.52 as=0.0714 ps=0.76 w=0.42 l=0.15
.ends pump

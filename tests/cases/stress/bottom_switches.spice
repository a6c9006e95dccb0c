* the bottom-switch fingers of the extracted pump, from its flat netlist
.subckt indoor_pump VIN VOUT VSS CLK EN RATIO[1] RATIO[0]
X148 c2b g_bot2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
X230 c1b g_bot1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0714 pd=0.76 as=0.1428 ps=1.52 w=0.42 l=0.15
X477 VSS g_bot1 c1b VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.0714 ps=0.76 w=0.42 l=0.15
X828 c3b g_bot3 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1428 pd=1.52 as=0.1428 ps=1.52 w=0.42 l=0.15
.ends indoor_pump

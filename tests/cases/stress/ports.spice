* the pump's ports around one bottom switch, for the deck writer
.subckt indoor_pump VIN VOUT VSS CLK EN RATIO[1] RATIO[0]
X0 c3b g_bot3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 VOUT g_out3 c3t VOUT sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.5
.ends indoor_pump

* The cells of bench load
.subckt indoor_pump VIN VOUT VSS CLK EN RATIO[1] RATIO[0]
X0 C1T VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C0 C1T VSS 1.2f
.ends

* a diode from the substrate to an n-diffusion
.subckt pump VIN VOUT VSS
D0 VSS n sky130_fd_pr__diode_pw2nd_05v5 area=0.2025
.ends pump

* The cells of bench load
.subckt indoor_pump_cap_array C1T C1B C2T C2B C3T C3B VSS
.ends indoor_pump_cap_array
.subckt indoor_pump VIN VOUT VSS CLK EN RATIO[1] RATIO[0]
XARRAY C1T C1B C2T C2B C3T C3B VSS indoor_pump_cap_array
.ends indoor_pump

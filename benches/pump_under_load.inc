* indoor pump under load: the circuit that the load and mc benches share
XDUT vin vout vss clk en ratio1 ratio0 indoor_pump
VSS vss 0 0
VIN vin 0 {vin}
CSTORE vout 0 20p
ILOAD vout 0 {iload}

* CLOCK, ENABLE AND RATIO AT THE RAIL'S LEVEL
.param period = {1/pump_clock}
.param edge = 2n
VCLKREF clkref 0 PULSE(0 1 {period/2} {edge} {edge} {period/2 - edge} {period})
BCLK clkdrive 0 V = v(vout)*v(clkref)
VCLK clkdrive clk 0
VENREF enref 0 PWL(0 0 {period/4} 0 {period/4 + edge} 1)
BEN en 0 V = v(vout)*v(enref)
.param bit1 = {ratio > 2.5 ? 1 : 0}
.param bit0 = {ratio > 3.5 ? 1 : 0}
BR1 ratio1 0 V = {bit1}*v(vout)
BR0 ratio0 0 V = {bit0}*v(vout)

* CHARGE FROM VIN AND ENERGY FROM CLK
* Both are integrated inside the simulation, 1 V for 1 nC and 1 V for 1 pJ. A meas integ
* of the source current over the same window missed the input charge by up to 35 % at
* 10 nA, depending on the time step, while these agree within 0.2 % from period/200 to
* period/1000.
FQIN 0 qin VIN -1
CQIN qin 0 1n
RQIN qin 0 1e15
BECLK 0 eclk I = v(clk)*i(VCLK)
CECLK eclk 0 1p
RECLK eclk 0 1e15

* PREDICTED STEADY STATE AT THE FIRST PHASE A
* The run starts from these with uic and every other node at 0 V. Without uic, an operating
* point that converged only by ngspice's transient fallback dropped the .ic values, and the
* run began with an empty rail, on which the logic can't start the pump.
* start_offset moves VOUT, and each capacitor's top by its share of the model's Rout, as a load step would
* It leads each expression, because signoff sim looks for a parameter's use only in the first word after '='.
.param start_offset = 0
.ic v(qin)=0 v(eclk)=0 v(vout)={start_offset + pump_vout}
+ v(xdut.c1t)={start_offset*(vin - pump_c1_start)/((iload + pump_ictrl)*pump_rout) + pump_c1_start} v(xdut.c1b)=0
+ v(xdut.c2t)={start_offset*(vin - pump_c2_start)/((iload + pump_ictrl)*pump_rout) + pump_c2_start} v(xdut.c2b)=0
+ v(xdut.c3t)={start_offset*(vin - pump_c3_start)/((iload + pump_ictrl)*pump_rout) + pump_c3_start} v(xdut.c3b)=0

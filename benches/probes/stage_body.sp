* power stage of the pump under ideal phase sources (probe body, included by the probe decks)
.include ../../build/spice/indoor_pump_unit_cap.spice
.include ../../build/spice/indoor_pump_cap_array.spice
.include ../../build/spice/indoor_pump_switch_strip.spice

.param period = {1/fclk}
.param dead = 20n
.param edge = 2n

* ideal supplies; the probe reads the current each one delivers
VIN vin 0 {vin}
VOUT vout 0 {vo}
VSS vss 0 0

* phase A and phase B as 0/1 V, non-overlapping by the dead time
VPA pa 0 pulse(0 1 {dead} {edge} {edge} {period/2 - 2*dead - 2*edge} {period})
VPB pb 0 pulse(0 1 {period/2 + dead} {edge} {edge} {period/2 - 2*dead - 2*edge} {period})

* GATES: nfets are on at VOUT, pfets at VSS; a parked capacitor keeps phase A
* ratios are compared by range, because == in a B-source expression did not match equal values
BBOT1 g_bot1 0 V = {vo} * v(pa)
BBOT2 g_bot2 0 V = {vo} * (abs({ratio} - 2) < 0.5 ? 1 : v(pa))
BBOT3 g_bot3 0 V = {vo} * ({ratio} < 3.5 ? 1 : v(pa))
BTOP1 g_top1 0 V = {vo} * v(pa)
BTOP2 g_top2 0 V = {vo} * (abs({ratio} - 2) < 0.5 ? 1 : v(pa))
BTOP3 g_top3 0 V = {vo} * ({ratio} < 3.5 ? 1 : v(pa))
BIN g_in 0 V = {vo} * v(pb)
BSER1 g_ser1 0 V = {vo} * (1 - ({ratio} > 2.5 ? v(pb) : 0))
BSER2 g_ser2 0 V = {vo} * (1 - (abs({ratio} - 4) < 0.5 ? v(pb) : 0))
BOUT1 g_out1 0 V = {vo} * (1 - (abs({ratio} - 2) < 0.5 ? v(pb) : 0))
BOUT2 g_out2 0 V = {vo} * (1 - (abs({ratio} - 3) < 0.5 ? v(pb) : 0))
BOUT3 g_out3 0 V = {vo} * (1 - (abs({ratio} - 4) < 0.5 ? v(pb) : 0))

XARRAY c1t c1b c2t c2b c3t c3b vss indoor_pump_cap_array
XSTRIP vin vout vss c1t c1b c2t c2b c3t c3b
+ g_bot1 g_bot2 g_bot3 g_top1 g_top2 g_top3 g_in g_ser1 g_ser2 g_out1 g_out2 g_out3
+ indoor_pump_switch_strip

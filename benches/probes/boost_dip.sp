* probe of one boost cell alone at ss, 0 C, a 1.8 V rail and VIN 0.6 V: the bottom of the boost capacitor
* floats while its charge is shared onto the gate, and the lift nfet holds it at the far terminal
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd = 1.8

VDD vdd 0 {vdd}
VVIN vin 0 0.6
VC c 0 pulse(0 {vdd} 100n 0.2n 0.2n 1u 2u)

* the boost cell as drawn before: MX joins BT to the gate, MBB lets BB follow the far terminal
.subckt boost G FAR ON OFF BT BB VOUT VSS
XMX G X BT BT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMC BT G VOUT BT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMXP X ON VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMXN X ON BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBB FAR G BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBD BB OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGC G VOUT PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGD PD OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends boost

* ON from an edge through two unit inverters, OFF one more
.subckt drive C ON OFF VOUT
XA1 cb C VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XA2 cb C 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1 ON cb VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XB2 ON cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1 OFF ON VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2 OFF ON 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends drive

* S_top1: 10 x 10 um boost capacitor, two 0.42 x 0.15 um fingers onto a flying capacitor at VIN,
* with the extracted pump's wiring on G (24.8 fF), BT (23.7 fF) and BB (27.7 fF)
.subckt stage C VIN FAR G BT BB VOUT
XD C ON OFF VOUT drive
XB G FAR ON OFF BT BB VOUT 0 boost
XCB BT BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CG G 0 24.8f
CBT BT 0 23.7f
CBB BB 0 27.7f
XS1 FAR G VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XS2 FAR G VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CFLY FAR 0 30p
.ends stage

* as drawn, and with the lift nfet (FAR to BB, gate ON) of the redrawn cell
X1 c vin far1 g1 bt1 bb1 vdd stage
X2 c vin far2 g2 bt2 bb2 vdd stage
XLIFT far2 x2.on bb2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ic v(far1)=0.6 v(far2)=0.6 v(bt1)={vdd} v(bt2)={vdd} v(bb1)=0 v(bb2)=0 v(g1)=0 v(g2)=0

.option method=gear reltol=1e-5 gmin=1e-15
.control
set num_threads=1
tran 20p 1u 0 0.5n
meas tran bb_drawn min v(bb1)
meas tran bb_lifted min v(bb2)
let mxp1 = v(vdd) - v(x1.xb.x)
let mxp2 = v(vdd) - v(x2.xb.x)
meas tran mxp_drawn max mxp1
meas tran mxp_lifted max mxp2
echo "BB falls to $&bb_drawn V as drawn and $&bb_lifted V with the lift nfet"
echo "MXP drain-source: $&mxp_drawn V as drawn, $&mxp_lifted V with the lift nfet (rating 1.95 V)"
.endc
.end

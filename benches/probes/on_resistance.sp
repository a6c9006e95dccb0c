* on-resistance of one switch finger at ss and 0 C, at the binding point and the ratio-2 design point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0

* S_bot: gate at VOUT 1.2 V, source at VSS
VG1 g1 0 1.2
VD1 d1 0 0.01
XN1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* S_top or S_in at the binding point: gate 1.2 V, source at VIN 0.45 V
VG2 g2 0 1.2
VS2 s2 0 0.45
VD2 d2 0 0.46
XN2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* S_top or S_in at the ratio-2 design point: gate 1.0 V, source at VIN 0.60 V
VG3 g3 0 1.0
VS3 s3 0 0.60
VD3 d3 0 0.61
XN3 d3 g3 s3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* S_out: source and n-well at VOUT 1.2 V, gate at VSS
VS4 s4 0 1.2
VD4 d4 0 1.19
XP4 d4 0 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1

* S_ser[1] at VIN 0.45 V: source at C1's top, 0.90 V, n-well at VOUT 1.2 V
VS5 s5 0 0.9
VB5 b5 0 1.2
VD5 d5 0 0.89
XP5 d5 0 s5 b5 sky130_fd_pr__pfet_01v8_lvt w=1 l=1

.control
op
echo "ohms per finger, 10 mV across:"
print 0.01/abs(i(VD1)) 0.01/abs(i(VD2)) 0.01/abs(i(VD3)) 0.01/abs(i(VD4)) 0.01/abs(i(VD5))
.endc
.end

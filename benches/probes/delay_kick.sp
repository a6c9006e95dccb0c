* probe of the drawn delay stage alone at ss, 0 C and a 1.8 V rail: the long nfet's channel kicks its output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd = 1.8

VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 10n 0.1n 0.1n 20n 60n)

* unit inverter on the input, then the stage as drawn: a unit inverter into
* a short pfet pull-up and a 0.42 x 5 um nfet pull-down on one gate
XI1 a in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2 a in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 m a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XM2 m a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP y m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDN y m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5

* wiring of the extracted strip on m and y (pa_d_m 11.7 fF, pa_d 8.3 fF), and one NOR input
CWM m 0 11.7f
CWY y 0 8.3f
XLP q y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XLN q y 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.option method=gear reltol=1e-5 gmin=1e-15
.control
set num_threads=1
tran 5p 60n 0 20p
meas tran ymax max v(y)
meas tran ymin min v(y)
let pfet_vds = v(vdd) - v(y)
meas tran vds_max max pfet_vds
echo "y reaches $&ymin V and $&ymax V; the stage's pfet sees $&vds_max V drain-source (rating 1.95 V)"
.endc
.end

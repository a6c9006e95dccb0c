* probe of C2 pumped back at ratio 3 from a 1.8 V rail at VIN 0.45 V, ss, 0 C: when S_top2 closes in
* phase A, C2's excess flows through S_bot2, and C2's bottom falls below VSS by its share of that drop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd = 1.8
.param vin = 0.45

VDD vdd 0 {vdd}
VVIN vin 0 {vin}
* S_top2's gate boosted to VIN plus 0.85 of the rail, S_bot2's at the rail, S_ser1's off at the rail
VGT gtop 0 pwl(0 0 100n 0 102n {vin + 0.85*vdd})
VC1T c1t 0 {vin}

* C2 of 147 units (about 29 pF), charged 0.3 V above VIN in the last phase B
.subckt half C2T C2B GTOP VIN C1T VOUT
XT1 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT3 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT4 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT5 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT6 C2T GTOP VIN 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XS1 C1T VOUT C2B VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XS2 C1T VOUT C2B VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XS3 C1T VOUT C2B VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XS4 C1T VOUT C2B VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
XC C2T C2B sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends half

* S_bot2 with one finger, as sized, and with six
X1 c2t1 c2b1 gtop vin c1t vdd half
XB1 c2b1 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 c2t6 c2b6 gtop vin c1t vdd half
XB61 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB62 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB63 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB64 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB65 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB66 c2b6 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ic v(c2t1)={vin + 0.3} v(c2b1)=0 v(c2t6)={vin + 0.3} v(c2b6)=0

.option method=gear reltol=1e-5 gmin=1e-15
.control
set num_threads=1
tran 20p 1u 0 0.5n
meas tran c2b_one min v(c2b1)
meas tran c2b_six min v(c2b6)
echo "C2's bottom falls to $&c2b_one V with one S_bot2 finger and $&c2b_six V with six"
echo "(S_bot2's gate and S_ser1's gate sit at the 1.8 V rail, so the oxide rating allows -0.15 V)"
.endc
.end

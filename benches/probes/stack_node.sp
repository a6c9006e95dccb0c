* probe of a NOR2's pfet stack alone at ss, 0 C and a 1.8 V rail: the node inside the stack, isolated
* while its VOUT-side pfet turns off, is kicked above the rail; a longer node diffusion holds the kick down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vdd = 1.8

VDD vdd 0 {vdd}
* A (the pfet at Y) rises first, then B (the pfet at VOUT)
VA a 0 pwl(0 0 20n 0 20.2n {vdd} 80n {vdd} 80.2n 0)
VB b 0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0)

* as drawn before, the node 0.335 um long (0.2814 um2 on each pfet as Magic extracts it),
* and redrawn with a 1.2 um node (1.008 um2)
.subckt nor2 A B Y VOUT area=0.2814 perim=1.51
XP1 Y A P1 VOUT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.4242 pd=2.69 as={area} ps={perim}
XP2 P1 B VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad={area} pd={perim} as=0.4242 ps=2.69
XN1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nor2
X1 a b y1 vdd nor2 area=0.2814 perim=1.51
X2 a b y2 vdd nor2 area=1.008 perim=4.08
CY1 y1 0 5f
CY2 y2 0 5f

.option method=gear reltol=1e-5 gmin=1e-15
.control
set num_threads=1
tran 5p 120n 0 20p
meas tran node_drawn max v(x1.p1) from=41n to=79n
meas tran node_redrawn max v(x2.p1) from=41n to=79n
echo "the stack node holds $&node_drawn V as drawn and $&node_redrawn V redrawn, with Y at 0 V (rating 1.95 V)"
.endc
.end

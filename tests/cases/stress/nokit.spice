* a transistor of a kit that is not the pump's
.subckt pump VIN VOUT VSS
X0 d1 g1 VSS VSS nokit__nfet w=0.42 l=0.15
.ends pump

* indoor pump: current drawn from the output rail with the pump disabled
XDUT vin vout vss clk en ratio1 ratio0 indoor_pump
VSS vss 0 0
VIN vin 0 {vin}
VOUT vout 0 {vdd}
VCLK clk 0 0
VEN en 0 0
VR1 ratio1 0 0
VR0 ratio0 0 0

* The default gmin of 1 pS across every junction added about 0.13 nA at every corner, as
* much as the whole leakage at tt, so it is set far below the pA that an off finger leaks.
.option gmin=1e-18 abstol=1e-15

* The flying-capacitor nodes float, and only their leakage sets them. The operating point
* needs gmin stepping at most corners, and where every stepping method fails ngspice falls
* back on a 10 us transient from zero, which leaves the nodes far from equilibrium and still
* prints a current. The figure is therefore taken at the end of a 200 s transient from the
* operating point, and it is printed only if the run held still over its last 100 s: the
* rail current moves by under 1 %, the flying nodes by 5 mV in all, and the currents of all
* sources add up. The first 100 s are not judged, because the operating point leaves a
* floating capacitor a few mV from where its femtoampere leakages balance: at ss_0 and VIN 0
* both plates of C3 fell 5 mV together over the first 40 s and then held within 0.5 mV.
.control
set num_threads=1
tran 1 200
let n = length(time) - 1
let judged = time ge 100
let k = length(time) - mean(judged)*length(time)
let rail = -i(VOUT)*1e9
let input = -i(VIN)*1e9
let ground = i(VSS)*1e9
let pins = (i(VCLK) + i(VEN) + i(VR1) + i(VR0))*1e9
let c1t = v(xdut.c1t)
let c1b = v(xdut.c1b)
let c2t = v(xdut.c2t)
let c2b = v(xdut.c2b)
let c3t = v(xdut.c3t)
let c3b = v(xdut.c3b)
let moved = abs(rail[n] - rail[k])
let kcl = abs(rail[n] + input[n] - pins[n] - ground[n])
let drift = abs(c1t[n] - c1t[k]) + abs(c1b[n] - c1b[k]) + abs(c2t[n] - c2t[k])
let drift = drift + abs(c2b[n] - c2b[k]) + abs(c3t[n] - c3t[k]) + abs(c3b[n] - c3b[k])
let bound = 0.01*abs(rail[n]) + 1e-4
let held = moved le bound
let balanced = kcl le bound
let settled = drift le 5e-3
if held and balanced and settled
  let ileak = rail[n]
  let iin = input[n]
  let ivss = ground[n]
  print ileak
  print iin
  print ivss
else
  echo "leak: no equilibrium, rail moved $&moved nA, sources off by $&kcl nA, the flying nodes by $&drift V"
end
.endc
.end

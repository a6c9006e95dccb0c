* indoor pump: output voltage of one mismatch sample, and whether it reaches vreach
.include $ROOT/build/spice/indoor_pump_bench.spice
.include $ROOT/benches/pump_under_load.inc

* WINDOWS IN CLOCK PERIODS
* The short form of the load bench: the sample starts from the same predicted steady state,
* and the mismatch moves Vout by a fraction of a mV, so 6 periods settle it as well as 10.
.param settle = 6
.param window = 4
.csparam start = {period/2 + settle*period}
.csparam stop = {period/2 + (settle + window)*period}
.csparam finish = {period/2 + (settle + window + 0.25)*period}
.csparam step = {period/100}
.csparam target = {vreach}

.option gmin=1e-15 method=gear reltol=1e-4
.control
set num_threads=1
tran $&step $&finish 0 $&step uic
meas tran vmean avg v(vout) from=$&start to=$&stop
meas tran vfirst find v(vout) at=$&start
meas tran vlast find v(vout) at=$&stop
let vout_drift = (vlast - vfirst)*1e3

* A sample whose output still moves by 10 mV over the window has not settled, so it
* prints no figure and fails the row. vout names the node's vector too, so it is set last.
if abs(vout_drift) gt 10
  echo "mc: VOUT moved by $&vout_drift mV over the window"
else
  let reach = vmean ge target
  let vout = vmean
  print vout
  print reach
  print vout_drift
end
.endc
.end

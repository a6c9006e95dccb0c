* indoor pump: output voltage and efficiency under load
.include $ROOT/build/spice/indoor_pump_bench.spice
.include $ROOT/benches/pump_under_load.inc

* WINDOWS IN CLOCK PERIODS
* Each run starts from the predicted steady state, and the output settles within about six
* periods. In 20-period runs of 2026-12-22 (tt_27 at 100 nA, ff_60 at 10 nA) the mean output
* over periods 7 to 14 lay 0.1 to 0.15 mV under that over periods 11 to 20, and the input
* charge a period 0.07 to 0.19 % over it. Settling for 6 periods and measuring 8, rather than
* 10 and 10, keeps CI within its hour.
.param settle = 6
.param window = 8
.csparam start = {period/2 + settle*period}
.csparam stop = {period/2 + (settle + window)*period}
.csparam finish = {period/2 + (settle + window + 0.25)*period}
.csparam step = {period/100}
.csparam load_amps = {iload}
.csparam stack_ratio = {ratio}
.csparam input_volts = {vin}
.csparam ceiling = {ratio*vin}

* With the trapezoidal rule the logic strip's nodes rang, and with the default reltol the EN
* synchroniser and RATIO latches lost their state at a clock edge in trial runs at 9 kHz
* (ff_0 and ff_60), a numerical upset that a finer time step also removed. Hence gear and
* a reltol of 1e-4.
.option gmin=1e-15 method=gear reltol=1e-4
.control
set num_threads=1
tran $&step $&finish 0 $&step uic
meas tran qfirst find v(qin) at=$&start
meas tran qlast find v(qin) at=$&stop
meas tran efirst find v(eclk) at=$&start
meas tran elast find v(eclk) at=$&stop
meas tran vmean avg v(vout) from=$&start to=$&stop
meas tran vfirst find v(vout) at=$&start
meas tran vlast find v(vout) at=$&stop
let span = stop - start
let iin = (qlast - qfirst)*1e-9/span
let pin = input_volts*iin*1e9
let pclk = (elast - efirst)*1e-12/span*1e9
let pout = load_amps*vmean*1e9
* A clock source that takes charge back delivers no power to the pump, so a negative Pclk
* counts as zero.
let efficiency = 100*pout/(pin + (pclk + abs(pclk))/2)
let vout_drift = (vlast - vfirst)*1e3

* The logic strip is supplied from VOUT inside the pump, so its current can't be read from
* a source. It is taken from the charge balance instead: the stack delivers about a
* ratio-th of the input current, less the load and the storage capacitor's charging.
* Plate charge and boost charge drawn from VIN count as control current here.
let ictrl = (iin/stack_ratio - load_amps - 20e-12*(vlast - vfirst)/span)*1e9

* A run whose output still moves by 10 mV over the window has not settled, or has lost a
* latch's state, so it prints no figure. vout names the node's vector too, so it is set last.
* No output lies above the stack's ideal ratio x VIN, so a run that reads one there has run
* away numerically and prints no figure either.
* A transient that ngspice stopped before the window's end measured only part of it, so
* it prints no figure. In the mc bench, which has the same check, sample 7 of amapump mc
* --corner ss_0 of 2026-12-23 stopped on a time step too small 1.4 us into the window and
* printed the mean of that part until the check was added.
let last = time[length(time) - 1]
if last lt stop
  echo "load: the transient stopped at $&last s, before the window's end"
else
  if abs(vout_drift) gt 10
    echo "load: VOUT moved by $&vout_drift mV over the window"
  else
    if vmean gt ceiling
      echo "load: VOUT of $&vmean V lies above the stack's ideal $&ceiling V, so the run is not physical"
    else
      let vout = vmean
      print vout
      print efficiency
      print pin
      print pout
      print pclk
      print ictrl
      print vout_drift
    end
  end
end
.endc
.end

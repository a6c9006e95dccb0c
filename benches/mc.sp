* indoor pump: output voltage of one mismatch sample, and whether it reaches vreach
.include $ROOT/build/spice/indoor_pump_bench.spice
.include $ROOT/benches/pump_under_load.inc

* WINDOWS IN CLOCK PERIODS
* The short form of the load bench, shortened to keep CI within its hour: the sample starts
* from the same predicted steady state and is judged on the mean of its sixth and seventh
* periods. In a 14-period run of sample 1 at tt_27 (2026-12-22) the period means rose 1.1089,
* 1.1096, 1.1101, then held at 1.1102 to 1.1104 V, so this window reads about 1 mV below the
* settled output (the window of periods 7 to 10 used before read 0.3 mV below). In that run,
* and over the window in each of the 40 samples of the sign-off run in .ci/run at commit
* f949b67 (vout_drift 1.2 to 1.4 mV), the output rises towards its settled value from below,
* so there the window's error could only fail a sample, not pass one.
.param settle = 5
.param window = 2
.csparam start = {period/2 + settle*period}
.csparam stop = {period/2 + (settle + window)*period}
.csparam finish = {period/2 + (settle + window + 0.25)*period}
.csparam step = {period/100}
.csparam target = {vreach}
.csparam ceiling = {ratio*vin}

* The load bench's reltol of 1e-4 (see there) is 1e-3 here, which more than halves a
* sample's time: samples 2, 3 and 4 of the sign-off run's seed read within 0.04 mV of their
* 1e-4 figures in 26 s against 59 s (2026-12-22, this deck on the extracted pump). The latch
* upsets that set the load bench's reltol were seen at its 9 kHz clock at ff, not at tt and
* 119 kHz, where the flops take EN and RATIO again at every phase A.
.option gmin=1e-15 method=gear reltol=1e-3
.control
set num_threads=1
tran $&step $&finish 0 $&step uic
meas tran vmean avg v(vout) from=$&start to=$&stop
meas tran vfirst find v(vout) at=$&start
meas tran vlast find v(vout) at=$&stop
let vout_drift = (vlast - vfirst)*1e3

* A sample whose output still moves by 5 mV over the two periods (the 10 mV over four of the
* longer window) has not settled, so it prints no figure and fails the row. vout names the
* node's vector too, so it is set last.
* No output lies above the stack's ideal ratio x VIN. Five samples at ff_60 (2026-12-23) read
* 2.3 to 24 V there, a numerical runaway that would otherwise count as reaching.
* A transient that ngspice stopped before the window's end measured only part of it, so
* it prints no figure: sample 7 of amapump mc --corner ss_0 of 2026-12-23 stopped on a time
* step too small 1.4 us into the window, and printed its mean until this check was added.
let last = time[length(time) - 1]
if last lt stop
  echo "mc: the transient stopped at $&last s, before the window's end"
else
  if abs(vout_drift) gt 5
    echo "mc: VOUT moved by $&vout_drift mV over the window"
  else
    if vmean gt ceiling
      echo "mc: VOUT of $&vmean V lies above the stack's ideal $&ceiling V, so the run is not physical"
    else
      let reach = vmean ge target
      let vout = vmean
      print vout
      print reach
      print vout_drift
    end
  end
end
.endc
.end

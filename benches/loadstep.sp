Yelcap loadstep bench
* ---------------------------------------------------------------------------
* loadstep.sp  Undershoot for a 0.1 to 10 mA load step
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Loads double in the high range
.param range=0

* Supply and reference
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator and core rail
Xdut  vin vout vref 0 vin regulator range={range}
Xdec  vout 0 core_decap
Iload vout 0 pwl(0 {100u * (1 + range)} 10u {100u * (1 + range)} 11u {10m * (1 + range)} 30u {10m * (1 + range)})

.control
* The load current for the curve. A save without all would keep it alone.
save all @iload[current]

* Steps of at most 5 ns, against the 1 ns that the print step alone would
* force: the undershoot agrees within 0.2% at slow_hot, at a sixth of the
* run time.
tran 1n 30u 0 5n

* Settled output before the step, then its lowest point
meas tran vpre find v(vout) at=9.9u
meas tran vmin min v(vout) from=10u to=30u

* A regulator that is not regulating before the step gives no figure
if abs(vpre - 1.2) < 0.036
  let undershoot_mv = (vpre - vmin) * 1000
  print undershoot_mv
else
  echo "vpre = $&vpre is outside 3% of 1.2 V before the step"
end

* Curve on a 10 ns grid, 3001 points against 30000 simulated
set tran_plot = $curplot
setplot new
compose time start=0 stop=30u lin=3001
setscale time
let vout  = interpolate({$tran_plot}.v(vout))
let iload = interpolate({$tran_plot}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata loadstep_curve.dat vout iload
.endc

.end

Yelcap startup bench
* ---------------------------------------------------------------------------
* startup.sp  Settling after a 10 us input ramp
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1
.param iload=1m
.param range=0

* Supply ramp and reference
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator, core rail and a resistive load of {iload} at 1.2 V
Xdut  vin vout vref 0 vin regulator range={range}
Xdec  vout 0 core_decap
Rload vout 0 {1.2 / iload}

.control
* Steps of at most 20 ns; the truncation error shortens them where the
* output moves
tran 2n 40u 0 20n

* Last entry into the 2% band of the final value, from the start of the ramp
meas tran vfinal avg v(vout) from=38u to=40u
let band = 0.02 * vfinal
let distance = abs(v(vout) - vfinal)
meas tran settle when distance=band cross=last

* Highest output over the run, for the overshoot of the start-up
meas tran peak max v(vout)

if abs(vfinal - 1.2) < 0.036
  let settle_us = settle * 1e6
  let startup_peak_v = peak
  print settle_us startup_peak_v
else
  echo "the output settles at $&vfinal V, outside 3% of 1.2 V"
end

* Curve on a 20 ns grid, 2001 points against 20000 simulated
set tran_plot = $curplot
setplot new
compose time start=0 stop=40u lin=2001
setscale time
let vin  = interpolate({$tran_plot}.v(vin))
let vout = interpolate({$tran_plot}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata startup_curve.dat vin vout
.endc

.end

Yelcap dropout bench
* ---------------------------------------------------------------------------
* dropout.sp  Dropout at 10 mA, read at the VIN pin
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Load doubles in the high range
.param range=0

* Supply and reference
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator behind the strap allowance of its layout, 0.5 Ohm at each pin
Xdut  vin vout vref 0 vin regulator range={range}

* Core rail
Xdec  vout 0 core_decap
Iload vout 0 {10m * (1 + range)}

.control
* 5 mV steps; both measures interpolate between points
dc vsupply 1.9 1.0 -5m

* Dropout is the pin voltage less the output where the output has fallen
* 2% below its value at 1.8 V.
let pin = v(vin)
meas dc vout_18 find v(vout) when pin=1.8 fall=1
let limit = 0.98 * vout_18
meas dc vin_drop find pin when v(vout)=limit fall=1
meas dc vout_drop find v(vout) when v(vout)=limit fall=1

* A regulator that is not regulating at 1.8 V gives no figure
if abs(vout_18 - 1.2) < 0.036
  let dropout_mv = (vin_drop - vout_drop) * 1000
  print dropout_mv
else
  echo "the output is $&vout_18 V at 1.8 V, outside 3% of 1.2 V"
end
.endc

.end

Yelcap psrr bench
* ---------------------------------------------------------------------------
* psrr.sp  Supply rejection at 10 mA
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Load doubles in the high range
.param range=0

* Supply with the ripple, and reference
Vsupply vsrc 0 {vdd} ac 1
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator and core rail
Xdut  vin vout vref 0 vin regulator range={range}
Xdec  vout 0 core_decap
Iload vout 0 {10m * (1 + range)}

.control
op
if abs(v(vout) - 1.2) > 0.036
  echo "the output is outside 3% of 1.2 V at full load"
  quit
end

ac dec 20 100 10meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k

* Rejection curve
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.dat rejection
.endc

.end

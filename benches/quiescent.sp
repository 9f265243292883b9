Yelcap quiescent bench
* ---------------------------------------------------------------------------
* quiescent.sp  Input current with no load
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1
.param range=0

* Supply ramp and reference
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator and core rail, no load
Xdut  vin vout vref 0 vin regulator range={range}
Xdec  vout 0 core_decap

.control
* Steps of at most 20 ns, as in the start-up bench
tran 2n 40u 0 20n

* Averaged after start-up, and only while the output holds within 2%
meas tran supply_current avg i(vsupply) from=30u to=40u
meas tran vout_low min v(vout) from=30u to=40u
meas tran vout_high max v(vout) from=30u to=40u

if (vout_low > 1.176) & (vout_high < 1.224)
  let iq_ua = -supply_current * 1e6
  print iq_ua
else
  echo "the output leaves 2% of 1.2 V in the averaging window"
end
.endc

.end

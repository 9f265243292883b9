Yelcap range change bench
* ---------------------------------------------------------------------------
* range_change.sp  Output excursion as the load range changes at 10 mA
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Supply and reference
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Core behind the strap allowance of its layout, 0.5 Ohm at VIN and at VOUT:
* the regulator of rail.inc spelled out, since RANGE moves here
Rstrap_in  vin       vin_core 0.5
Rstrap_out vout_core vout     0.5
Xdut vin_core vout_core vout vref 0 en por_n trim0 trim1 trim2 trim3 trim4 range yelcap_core
Ren  vin en 10k
Cpor por_n 0 5f

* Trim code 16 as the register holds it, behind 10 kOhm
Rtrim0 trim0 0     10k
Rtrim1 trim1 0     10k
Rtrim2 trim2 0     10k
Rtrim3 trim3 0     10k
Rtrim4 vin   trim4 10k

* RANGE at the register's supply behind 10 kOhm, raised at 10 us and lowered
* at 55 us with 10 ns edges
Vrange_state range_state 0 pwl(0 0 10u 0 10.01u 1 55u 1 55.01u 0)
Brange       range_level 0 v = v(vin) * v(range_state)
Rrange       range_level range 10k

* Core rail at 10 mA
Xdec  vout 0 core_decap
Iload vout 0 10m

.control
save v(vout)
* Steps of at most 10 ns; the truncation error shortens them at the edges
tran 2n 100u 0 10n

* Settled output before each edge
meas tran vpre_up   find v(vout) at=9.9u
meas tran vpre_down find v(vout) at=54.9u

* Extremes after each edge
meas tran vmax_up   max v(vout) from=10u to=55u
meas tran vmin_up   min v(vout) from=10u to=55u
meas tran vmax_down max v(vout) from=55u to=100u
meas tran vmin_down min v(vout) from=55u to=100u

* Last sample outside 3% of 1.2 V after each edge. An output that never
* leaves the band is back at once.
let outside      = abs(v(vout) - 1.2) gt 0.036
let last_up      = vecmax(time * outside * ((time gt 10u) and (time lt 55u)))
let last_down    = vecmax(time * outside * (time gt 55u))
let settled_up   = vecmax(outside * ((time gt 54.5u) and (time lt 55u))) eq 0
let settled_down = outside[length(outside) - 1] eq 0
let valid_up     = abs(vpre_up - 1.2) lt 0.036
let valid_down   = abs(vpre_down - 1.2) lt 0.036

* An edge whose output was outside 3% before it gives no figure, and one
* whose output is outside 3% at the next edge gives no recovery
if valid_up
  let excursion_up_mv = max(vmax_up - vpre_up, vpre_up - vmin_up) * 1000
  print excursion_up_mv
  if settled_up
    let recover_up_us = max(last_up - 10u, 0) * 1e6
    print recover_up_us
  else
    echo "the output is outside 3% of 1.2 V when the range is lowered"
  end
else
  echo "the output is $&vpre_up V before the range is raised, outside 3% of 1.2 V"
end

if valid_down
  let excursion_down_mv = max(vmax_down - vpre_down, vpre_down - vmin_down) * 1000
  print excursion_down_mv
  if settled_down
    let recover_down_us = max(last_down - 55u, 0) * 1e6
    print recover_down_us
  else
    echo "the output is outside 3% of 1.2 V at the end of the run"
  end
else
  echo "the output is $&vpre_down V before the range is lowered, outside 3% of 1.2 V"
end

* Worse of the two edges
if valid_up and valid_down
  let excursion_mv = max(excursion_up_mv, excursion_down_mv)
  print excursion_mv
  if settled_up and settled_down
    let recover_us = max(recover_up_us, recover_down_us)
    print recover_us
  end
end
.endc

.end

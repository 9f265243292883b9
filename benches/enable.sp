Yelcap enable bench
* ---------------------------------------------------------------------------
* enable.sp  Shutdown, start-up and shutdown entry through EN
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1
.param iload=100u

* Supply and reference from t = 0. EN rises at 10 us and falls at 40 us,
* with 10 ns edges, behind the wrapper's 10 kOhm.
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source
Venable en 0 pwl(0 0 10u 0 10.01u {vdd} 40u {vdd} 40.01u 0)

* Regulator, core rail and a resistive load of {iload} at 1.2 V
Xdut  vin vout vref 0 en regulator
Xdec  vout 0 core_decap
Rload vout 0 {1.2 / iload}

.control
save v(vout) v(en) v(vsrc) i(vsupply)

* Steps of at most 20 ns, as in the start-up bench
tran 2n 60u 0 20n

* EN edges at half the supply
let en_half = v(en) - 0.5 * v(vsrc)
meas tran t_on  when en_half=0 rise=1
meas tran t_off when en_half=0 fall=1
let idle_start  = t_on - 8u
let final_start = t_off - 4u

* Shut down state before the rise
meas tran idle_current avg i(vsupply) from=$&idle_start to=$&t_on
meas tran idle_vout    max v(vout)    from=$&idle_start to=$&t_on
let shut = idle_vout lt 0.12

* Final value before the fall, and whether the output holds 2% of it there
meas tran vfinal avg v(vout) from=$&final_start to=$&t_off
let band     = 0.02 * vfinal
let outside  = abs(v(vout) - vfinal) gt band
let on_time  = (time gt t_on) and (time lt t_off)
let settled  = vecmax(outside * (time gt final_start) * (time lt t_off)) eq 0
let regulate = abs(vfinal - 1.2) lt 0.036

* Last sample outside the band after the rise, and the highest output
let last_out = vecmax(time * outside * on_time)
meas tran peak max v(vout) from=$&t_on to=$&t_off

* Last sample at or above 0.12 V after the fall
let above      = v(vout) ge 0.12
let last_above = vecmax(time * above * (time gt t_off))
let low_at_end = above[length(above) - 1] eq 0

* The idle current only from an output that is shut down
if shut
  let shutdown_current_ua = -idle_current * 1e6
  print shutdown_current_ua
else
  echo "the output reaches $&idle_vout V with EN low"
end

* Start-up figures need a shut output before the rise, and the entry needs
* one that regulates before the fall
if regulate and settled
  if shut
    let en_startup_us  = (last_out - t_on) * 1e6
    let startup_peak_v = peak
    print en_startup_us startup_peak_v
  end
  if low_at_end
    let shutdown_entry_us = max(last_above - t_off, 0) * 1e6
    print shutdown_entry_us
  else
    echo "the output is still above 0.12 V at the end of the run"
  end
else
  echo "with EN high the output ends at $&vfinal V, outside 3% of 1.2 V or still moving"
end
.endc

.end

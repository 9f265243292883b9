Yelcap power-on reset ramp bench
* ---------------------------------------------------------------------------
* por_ramp.sp  Reset release and hysteresis on input ramps
* ---------------------------------------------------------------------------

.option num_threads=1
.param ramp=50u

* Input up and back down through the source resistance
Vsupply vsrc 0 pwl(0 0 {ramp} 1.98 {2 * ramp} 0)
Rsupply vsrc vin 0.5

* Supervisor with the register's reset pin as its load. The loop's hold on
* VG follows VIN below 0.9 V, since a gate held above a dead supply would
* forward-bias the pull-up's drain into its well.
Xdut   vin 0 en vg por_n yelcap_supervisor
Cpor   por_n 0 5f
Ren    vin en 10k
Bhold  vhold 0 v = min(0.9, v(vsrc))
Rhold  vhold vg 100k

.control
* Every node starts at 0 V, and a step of at most 20 ns moves VIN 0.8 mV
tran 10n 100u 0 20n uic

* POR_N against VIN / 2: low at VIN = 0.5 V on the way up, its first rise
* after that, and its first fall after the top of the ramp. The search for
* the fall stops at 97 us, where VIN is 0.1 V and POR_N and VIN / 2 meet
* at 0 V whatever the supervisor does.
let margin = v(por_n) - 0.5 * v(vin)

* A failed meas leaves its vector as it was, so each is preset to a value
* that the measure cannot give and checked before use.
let half_time = -1
let release_time = -1
let drop_time = -1
meas tran half_time when v(vin)=0.5 rise=1
meas tran half_margin find margin at=$&half_time
meas tran release_time when margin=0 rise=1 td=$&half_time
meas tran drop_time when margin=0 fall=1 from=50u to=97u

set released = 0
if half_time < 0
  echo "VIN never reaches 0.5 V"
else
  if half_margin >= 0
    echo "POR_N is above VIN / 2 at VIN = 0.5 V"
    let rise_v = 0.5
    print rise_v
  else
    if release_time < 0
      echo "POR_N never rises above VIN / 2"
    else
      meas tran rise_v find v(vin) at=$&release_time
      set released = 1
      set rise_value = $&rise_v
    end
  end
end

if $released = 1
  if drop_time < 0
    echo "POR_N never falls below VIN / 2 on the way down"
  else
    meas tran fall_v find v(vin) at=$&drop_time
    let hysteresis_mv = (rise_v - fall_v) * 1000
    print hysteresis_mv
  end
end

* The same instance on a 1 ms ramp, up only, in steps of 0.5 mV. alterparam
* and reset keep a mismatch sample's draw.
alterparam ramp=1m
reset
tran 100n 1m 0 250n uic

let margin = v(por_n) - 0.5 * v(vin)
let half_time = -1
let release_time = -1
meas tran half_time when v(vin)=0.5 rise=1
meas tran half_margin find margin at=$&half_time
meas tran release_time when margin=0 rise=1 td=$&half_time

if $released = 1
  if half_time < 0
    echo "VIN never reaches 0.5 V on the 1 ms ramp"
  else
    if half_margin >= 0
      echo "POR_N is above VIN / 2 at VIN = 0.5 V on the 1 ms ramp"
    else
      if release_time < 0
        echo "POR_N never rises above VIN / 2 on the 1 ms ramp"
      else
        meas tran slow_rise_v find v(vin) at=$&release_time
        let slow_ramp_mv = abs(slow_rise_v - $rise_value) * 1000
        print slow_ramp_mv
      end
    end
  end
end
.endc

.end

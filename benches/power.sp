Yelcap power bench
* ---------------------------------------------------------------------------
* power.sp  Power-on reset and brownout of the whole IP
* ---------------------------------------------------------------------------

.include ../spice/yelcap.spice
.include rail.inc
.option num_threads=1

* Supply: ramp from 0 V over 10 us, then a brownout to 0.5 V from 13 us to
* 25 us with 1 us edges
Vsupply vsrc 0 pwl(0 0 10u {vdd} 13u {vdd} 14u 0.5 24u 0.5 25u {vdd})
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Whole IP behind the strap allowance, with a light load
Rstrap_in  vin vin_pin 0.5
Rstrap_out vout_pin vout 0.5
Xdut  vin_pin vout_pin vref 0 en rst_n sck sdi latch sdo yelcap
Xdec  vout 0 core_decap
Rload vout 0 12k

* EN and RST_N tied to VIN through 1 kOhm, so only the supervisor resets the
* register. The word 011111, the reset word's complement, is loaded at
* 11 us and latched; six edges at 26 us shift out what the register holds
* after the brownout.
Ren   vin_pin en    1k
Rrst  vin_pin rst_n 1k
.include power_pins.inc
Rsck  sck_src sck   1k
Rsdi  sdi_src sdi   1k
Rle   latch_src latch 1k
Csdo  sdo 0 50f
.csparam supply={vdd}

.control
* Steps bounded and the truncation error held tight, as in the function
* bench, so that no register edge is stepped over
option trtol=1
tran 2n 27u 0 50n

* Release of POR_N at the register's pin during the ramp, judged against
* half of VIN once VIN has passed 0.5 V: the first rise must come after
* 0.9 V and the last one by 1.55 V. POR_N already high at 0.5 V counts as a
* release there.
let over = v(xdut.por_n) - v(vin_pin) / 2
meas tran start when v(vin_pin)=0.5 rise=1
meas tran over_start find over at=$&start
meas tran over_held find over at=12.9u
if over_held <= 0
  echo "POR_N is low at 12.9 us, before the brownout"
else
  let first = -1
  let last = -1
  meas tran first when over=0 rise=1 from=$&start to=12.9u
  meas tran last when over=0 rise=last from=$&start to=12.9u
  if over_start > 0
    let release_first_v = 0.5
  else
    meas tran release_first_v find v(vin_pin) at=$&first
  end
  if last > 0
    meas tran release_last_v find v(vin_pin) at=$&last
  else
    let release_last_v = 0.5
  end
  let hold_margin_mv = 1000 * min(release_first_v - 0.9, 1.55 - release_last_v)
  print release_first_v release_last_v hold_margin_mv
end

* Control levels at the core's pins: the reset word's complement before the
* brownout, the reset word after it, TRIM4 to TRIM0 then RANGE, each within
* 10% of the supply of its level
compose expected values 0 1 1 1 1 1  1 0 0 0 0 0
let wrong_before = 0
let wrong_after = 0
let position = 0
foreach checked 12.5e-6 25.8e-6
  foreach node xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0 xdut.range
    let level = -1e9
    meas tran level find v($node) at=$checked
    if level < -1e8
      echo "$node not read at $checked s"
      quit
    end
    if expected[position] = 1
      let miss = level lt 0.9 * supply
    else
      let miss = level gt 0.1 * supply
    end
    if position < 6
      let wrong_before = wrong_before + miss
    else
      let wrong_after = wrong_after + miss
    end
    let position = position + 1
  end
end
let latched_wrong_levels = wrong_before
let reset_wrong_levels = wrong_after

* SDO sampled 10 ns before each shifting edge: the reset word
compose sent values 1 0 0 0 0 0
let wrong = 0
let edge = 0
set word = ""
while edge < 6
  let at_time = 26.04e-6 + edge * 100e-9
  let sdo_level = -1e9
  meas tran sdo_level find v(sdo) at=$&at_time
  if sdo_level < -1e8
    echo "SDO not read at $&at_time s"
    quit
  end
  let level = sdo_level gt supply / 2
  set word = "$word$&level"
  if level ne sent[edge]
    let wrong = wrong + 1
  end
  let edge = edge + 1
end
echo "SDO read back $word after the brownout, expected 100000"
let sdo_wrong_bits = wrong
let brownout_wrong = latched_wrong_levels + reset_wrong_levels + sdo_wrong_bits
print latched_wrong_levels reset_wrong_levels sdo_wrong_bits brownout_wrong
.endc

.end

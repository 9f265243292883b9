Yelcap function bench
* ---------------------------------------------------------------------------
* function.sp  Whole IP with its register: ramp, trim, load steps
* ---------------------------------------------------------------------------

.include ../spice/yelcap.spice
.include rail.inc
.option num_threads=1

* Supply ramp and reference
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Whole IP behind the strap allowance, 0.5 Ohm at VIN and at VOUT
Rstrap_in  vin vin_pin 0.5
Rstrap_out vout_pin vout 0.5
Xdut  vin_pin vout_pin vref 0 en rst_n sck sdi latch sdo yelcap
Xdec  vout 0 core_decap

* EN tied to VIN, and the register pins behind 1 kOhm with 2 ns edges.
* RST_N is held low through the ramp and released at 11 us, as a host may
* still do beside the supervisor; with the supervisor RST_N may also be tied
* high, as the power bench ties it. Each load shifts a word in on six rising
* SCK edges 100 ns apart and latches it on a seventh inside LE: code 0 at
* 20 us, code 13 at 27 us, code 16 in the high range at 33 us and the
* nominal word at 50 us. Six more edges at 51 us, with no latch, shift the
* nominal word out on SDO.
.include function_pins.inc
Ren   vin_pin en 1k
Vrst  rst_src 0 pwl(0 0 11u 0 11.002u {vdd})
Rrst  rst_src rst_n 1k
Rsck  sck_src sck   1k
Rsdi  sdi_src sdi   1k
Rle   latch_src latch 1k
Csdo  sdo 0 50f
.csparam supply={vdd}

* Load: 1 mA resistive through the ramp, 20 mA in the high range from 36 us
* to 48 us, 10 mA from 57 us and 100 uA from 70 us. The resistor's far end
* rises to 1.08 V to leave 100 uA in it.
Rload  vout load_end 1.2k
Vload  load_end 0 pwl(0 0 69u 0 70u 1.08)
Istep  vout 0 pwl(0 0 35u 0 36u 19m 48u 19m 49u 0 56u 0 57u 9m 69u 9m 70u 0)

.control
* Steps of up to 50 ns between edges, with the truncation error held
* tight (trtol 1) so that the steps shorten where the register switches
* and the output moves. At the default trtol a latch was missed at ff,
* 1.62 V, -40 C. With the register extracted, steps of up to 4 ns gave the
* same words and figures within 0.011 points of error (tt, slow_cold,
* fast_cold, fast_hot) in twice the time of 20 ns, and 20 ns the same
* words and figures within 1e-6 points of 50 ns (tt, fast_cold).
option trtol=1
tran 2n 82u 0 50n

* Worst error of the settled windows at code 16 in the standard range:
* after reset, then at 1 mA, 10 mA and 100 uA once the nominal word is
* loaded again
let error = abs(v(vout) - 1.2) / 1.2 * 100
meas tran error_reset max error from=15u to=20u
meas tran error_1m max error from=53u to=56u
meas tran error_10m max error from=66u to=69u
meas tran error_100u max error from=79u to=82u
let error_pct = max(max(error_reset, error_1m), max(error_10m, error_100u))
print error_pct

* High range at code 16, settled at 20 mA
meas tran high_error_pct max error from=45u to=48u
print high_error_pct

* Fall of the output at codes 0 and 13 against code 16, all at 1 mA
meas tran vout_16 avg v(vout) from=17u to=20u
meas tran vout_0 avg v(vout) from=24u to=27u
meas tran vout_13 avg v(vout) from=30u to=33u
let trim_fall_pct = (vout_16 - vout_0) / vout_16 * 100
let code_13_fall_pct = (vout_16 - vout_13) / vout_16 * 100
print trim_fall_pct code_13_fall_pct

* Register outputs at the core's pins 1 us after each latch, each within
* 10% of the supply of its level: TRIM4 to TRIM0, then RANGE
compose expected values 0 0 0 0 0 0  0 1 1 0 1 0  1 0 0 0 0 1  1 0 0 0 0 0
let wrong = 0
let position = 0
foreach latched 21.7e-6 28.7e-6 34.7e-6 51.7e-6
  foreach node xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0 xdut.range
    let level = -1e9
    meas tran level find v($node) at=$latched
    if level < -1e8
      echo "$node not read at $latched s"
      quit
    end
    if expected[position] = 1
      let wrong = wrong + (level lt 0.9 * supply)
    else
      let wrong = wrong + (level gt 0.1 * supply)
    end
    let position = position + 1
  end
end
let output_wrong_levels = wrong
print output_wrong_levels

* SDO sampled 10 ns before each shifting edge. Each load shifts out the
* word before it: the reset word, then every word loaded in turn.
compose sent values 1 0 0 0 0 0  0 0 0 0 0 0  0 1 1 0 1 0  1 0 0 0 0 1  1 0 0 0 0 0
let wrong = 0
let position = 0
set word = ""
foreach start 20.04e-6 27.04e-6 33.04e-6 50.04e-6 51.04e-6
  let edge = 0
  while edge < 6
    let at_time = $start + edge * 100e-9
    let sdo_level = -1e9
    meas tran sdo_level find v(sdo) at=$&at_time
    if sdo_level < -1e8
      echo "SDO not read at $&at_time s"
      quit
    end
    let level = sdo_level gt supply / 2
    set word = "$word$&level"
    if level ne sent[position]
      let wrong = wrong + 1
    end
    let position = position + 1
    let edge = edge + 1
  end
end
echo "SDO read back $word, expected 100000000000011010100001100000"
let sdo_wrong_bits = wrong
print sdo_wrong_bits
.endc

.end

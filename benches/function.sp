Yelcap function bench
* ---------------------------------------------------------------------------
* function.sp  Whole IP with its register: ramp, trim, load steps
* ---------------------------------------------------------------------------

.include ../spice/yelcap.spice
.include rail.inc
.option num_threads=1

* The kit's cell netlists carry no junction areas, so some inner nodes of
* the register's flip-flops have almost no capacitance and can flip
* between time points: with steps of up to 10 ns SDO read back a wrong bit
* at fast_hot. 1 fF on every node stands in for the missing junctions.
.option cshunt=1e-15

* Supply ramp and reference
Vsupply vsrc 0 pwl(0 0 10u {vdd})
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Whole IP behind the strap allowance, 0.5 Ohm at VIN and at VOUT
Rstrap_in  vin vin_pin 0.5
Rstrap_out vout_pin vout 0.5
Xdut  vin_pin vout_pin vref 0 rst_n sck sdi latch sdo yelcap
Xdec  vout 0 core_decap

* Register pins behind 1 kOhm with 2 ns edges. Reset is released at 11 us.
* At 20 us six zeros are shifted in and latched (TRIM = 0, RANGE = 0), and
* at 30 us the nominal word 100000 (TRIM = 16, RANGE = 0). SCK rises 50 ns
* into each bit, and the seventh edge of each load falls inside LE.
Vrst  rst_src 0 pwl(0 0 11u 0 11.002u {vdd})
Vsck  sck_src 0 pwl(0 0 20.05u 0 20.052u {vdd} 20.1u {vdd} 20.102u 0 20.15u 0 20.152u {vdd} 20.2u {vdd}
+ 20.202u 0 20.25u 0 20.252u {vdd} 20.3u {vdd} 20.302u 0 20.35u 0 20.352u {vdd} 20.4u {vdd} 20.402u 0
+ 20.45u 0 20.452u {vdd} 20.5u {vdd} 20.502u 0 20.55u 0 20.552u {vdd} 20.6u {vdd} 20.602u 0 20.65u 0
+ 20.652u {vdd} 20.7u {vdd} 20.702u 0 30.05u 0 30.052u {vdd} 30.1u {vdd} 30.102u 0 30.15u 0 30.152u {vdd}
+ 30.2u {vdd} 30.202u 0 30.25u 0 30.252u {vdd} 30.3u {vdd} 30.302u 0 30.35u 0 30.352u {vdd} 30.4u {vdd}
+ 30.402u 0 30.45u 0 30.452u {vdd} 30.5u {vdd} 30.502u 0 30.55u 0 30.552u {vdd} 30.6u {vdd} 30.602u 0
+ 30.65u 0 30.652u {vdd} 30.7u {vdd} 30.702u 0)
Vsdi  sdi_src 0 pwl(0 0 30u 0 30.002u {vdd} 30.1u {vdd} 30.102u 0)
Vle   latch_src 0 pwl(0 0 20.6u 0 20.602u {vdd} 20.7u {vdd} 20.702u 0 30.6u 0 30.602u {vdd} 30.7u {vdd} 30.702u 0)
Rrst  rst_src rst_n 1k
Rsck  sck_src sck   1k
Rsdi  sdi_src sdi   1k
Rle   latch_src latch 1k
Csdo  sdo 0 50f
.csparam half_supply={vdd / 2}

* Load: 1 mA resistive through the ramp, 10 mA from 40 us, 100 uA from 55 us.
* The resistor's far end rises to 1.08 V to leave 100 uA in it.
Rload  vout load_end 1.2k
Vload  load_end 0 pwl(0 0 55u 0 56u 1.08)
Istep  vout 0 pwl(0 0 40u 0 41u 9m 55u 9m 56u 0)

.control
* Steps of up to 4 ns between edges, with the truncation error held
* tight (trtol 1) so that the steps shorten where the register switches.
* At the default trtol a latch was missed at ff, 1.62 V, -40 C.
option trtol=1
tran 2n 70u 0 4n

* Worst error of the settled windows at code 16: after reset, then at
* 1 mA, 10 mA and 100 uA once the nominal word is loaded again
let error = abs(v(vout) - 1.2) / 1.2 * 100
meas tran error_reset max error from=15u to=20u
meas tran error_1m max error from=35u to=40u
meas tran error_10m max error from=50u to=55u
meas tran error_100u max error from=65u to=70u
let error_pct = max(max(error_reset, error_1m), max(error_10m, error_100u))
print error_pct

* Fall of the output at code 0 against code 16, both at 1 mA
meas tran vout_16 avg v(vout) from=17u to=20u
meas tran vout_0 avg v(vout) from=27u to=30u
let trim_fall_pct = (vout_16 - vout_0) / vout_16 * 100
print trim_fall_pct

* SDO sampled 10 ns before each shifting edge: the reset word 100000
* during the first load, the first word 000000 during the second
let wrong = 0
let position = 0
set word = ""
foreach start 20.04e-6 30.04e-6
  let edge = 0
  while edge < 6
    let at_time = $start + edge * 100e-9
    let sdo_level = -1e9
    meas tran sdo_level find v(sdo) at=$&at_time
    if sdo_level < -1e8
      echo "SDO not read at $&at_time s"
      quit
    end
    let level = sdo_level gt half_supply
    set word = "$word$&level"
    if level ne (position eq 0)
      let wrong = wrong + 1
    end
    let position = position + 1
    let edge = edge + 1
  end
end
echo "SDO read back $word, expected 100000000000"
let sdo_wrong_bits = wrong
print sdo_wrong_bits
.endc

.end

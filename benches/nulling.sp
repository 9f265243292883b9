Yelcap nulling bench
* ---------------------------------------------------------------------------
* nulling.sp  Nulling resistor against 1/gm of the pass device
* ---------------------------------------------------------------------------

.include rail.inc
.option num_threads=1

* Lightest load, doubled in the high range
.param range=0
.csparam light={100u * (1 + range)}

* Pass cell and second segment with VOUT held at 1.2 V, gate driven
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Vout    vout 0 1.2
Vgate   vin vg dc 0.5 ac 0
Xpass   vin vg vout 0 yelcap_pass
Xseg    vin vg vout 0 range yelcap_segment
Xcontrols vin 0 trim0 trim1 trim2 trim3 trim4 range core_controls range={range}

.control
* The pass cell alone converges by plain Newton at each point, so each
* keeps its first try where a configuration skips it
option noopiter=0

* Gate voltage for the lightest load, and gm2 there
dc vgate 0.1 1.0 1m
let pass_current = i(vout)
let slope = deriv(pass_current)

* A failed meas leaves its vector as it was, so each is preset to a value
* that the measure cannot give and checked before use.
let vsg_light = -1
let gm2 = 0
meas dc vsg_light when pass_current=$&light cross=1
meas dc gm2 find slope when pass_current=$&light cross=1
if vsg_light < 0
  echo "no gate voltage in the sweep carries the lightest load"
  quit
end
if gm2 = 0
  echo "no gm2 at the lightest load"
  quit
end
let gm2_ms = abs(gm2) * 1000
set gm2_ms = $&gm2_ms

* Rz from the real part of the gate admittance at 100 MHz, where Cc is a
* short. The gate itself is capacitive and adds only to the imaginary part.
alter vgate dc = $&vsg_light
alter vgate ac = 1
ac lin 1 100meg 100meg
let rz = -1 / real(i(vgate))

let rz_kohm = rz / 1000
let rz_gm = rz * $gm2_ms / 1000
print rz_kohm rz_gm
.endc

.end

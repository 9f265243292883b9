Yelcap bias bench
* ---------------------------------------------------------------------------
* bias.sp  Bias generator start-up from the zero-current state
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Held case: generator and its load, the EA driving a pass cell, with VIN
* at its final value from t = 0, EN tied to it through the control pins'
* 10 kOhm, and the output rail held at 1.2 V
Vheld   vsrc_held 0 {vdd}
Rheld   vsrc_held vin_held 0.5
Vrail   rail_held 0 1.2
Xref    vref 0 ref_source
Ren     vin_held en_held 10k
Xbias   vin_held 0 en_held vbp vbn yelcap_bias
Xea     vin_held 0 vbp vbn vref vref rail_held vg yelcap_ea
Xpass   vin_held vg rail_held 0 yelcap_pass

* Ramped case: VIN from 0 V over 10 us, EN tied to it through the
* wrapper's 10 kOhm
Vramp   vsrc_ramp 0 pwl(0 0 10u {vdd})
Rramp   vsrc_ramp vin_ramp 0.5
Xramp   vin_ramp vout_ramp vref 0 vin_ramp regulator
Xdec2   vout_ramp 0 core_decap
Rload2  vout_ramp 0 12k

* Zero-current state for the transient. VIN is held by .ic too, since a
* step on VIN at t = 0 can kick a dead generator into life.
.ic v(vsrc_held)={vdd} v(vin_held)={vdd} v(rail_held)=1.2 v(vbp)={vdd} v(vbn)=0 v(xbias.ns)=0
* Running state as the starting guess of the operating point
.nodeset v(vbn)=0.55 v(vbp)={vdd - 0.65}

.control
* Design current from the operating point. The drop across Rs stands for
* the branch current, so the resistor's corner cancels.
op
set ns_design = $&v(xbias.ns)

tran 2n 20u 0 20n uic

meas tran ns_held avg v(xbias.ns) from=18u to=20u
meas tran ns_ramp avg v(xramp.xcore.xbias.ns) from=18u to=20u

* No figure from a generator that ends away from its design current
if abs(ns_held / $ns_design - 1) < 0.2
  let distance = abs(v(xbias.ns) / ns_held - 1)
  meas tran start when distance=0.05 cross=last
  let start_us = start * 1e6
  print start_us
else
  echo "held case ends at $&ns_held V across Rs, design $ns_design V"
end

if abs(ns_ramp / $ns_design - 1) < 0.2
  let distance_ramp = abs(v(xramp.xcore.xbias.ns) / ns_ramp - 1)
  meas tran start_ramp when distance_ramp=0.05 cross=last
  let start_ramp_us = start_ramp * 1e6
  print start_ramp_us
else
  echo "ramped case ends at $&ns_ramp V across Rs, design $ns_design V"
end
.endc

.end

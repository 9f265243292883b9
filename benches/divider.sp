Yelcap divider bench
* ---------------------------------------------------------------------------
* divider.sp  Divider ratio at the nominal code and its VFB pole
* ---------------------------------------------------------------------------

.include rail.inc
.option num_threads=1
.param code=16

* Divider alone, VOUT driven at 1.2 V, VFB into the EA's input
* capacitance (0.16 pF fitted at tt by the model bench)
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Vout    vout 0 dc 1.2 ac 1
Cinput  vfb 0 0.16p
Xdiv    vin vout vfb 0 trim0 trim1 trim2 trim3 trim4 yelcap_div
Xcontrols vin 0 trim0 trim1 trim2 trim3 trim4 range core_controls code={code} range=0

.control
op
let ratio_error_pct = 100 * (v(vout) / v(vfb) / 2 - 1)
print ratio_error_pct

* The pole, where VFB falls 3 dB below its low-frequency value
ac dec 50 1e5 1e10
let gain = mag(v(vfb)) / mag(v(vfb)[0])
let pole = -1
meas ac pole when gain=0.70711 fall=1
if pole < 0
  echo "divider: VFB stays within 3 dB up to 10 GHz"
  quit
end
let pole_mhz = pole / 1e6
print pole_mhz
.endc

.end

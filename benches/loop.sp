Yelcap loop bench
* ---------------------------------------------------------------------------
* loop.sp  Loop gain and phase margin, broken at VFB and at VG
* ---------------------------------------------------------------------------

.include rail.inc
.option num_threads=1
.param iload=1m
.param code=16
.param range=0
.csparam nominal_out={1.2 * (1 + 0.0019 * (code - 16))}

* The EA's transconductance is the model bench's, which fits gm1 on the EA
* alone at each corner; the loop carries no fixture of its own.

* Supply and reference
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator, wired as its core but for the probes at VFB and VG, with EN
* through the control pins' 10 kOhm
Ren   vin en 10k
Xbias vin 0 en vbp vbn yelcap_bias
Xsup  vin 0 en vg por_n yelcap_supervisor
Xea   vin 0 vbp vbn vref vfb_amp vout vg_amp yelcap_ea
Xpass vin vg vout 0 yelcap_pass
Xseg  vin vg vout 0 range yelcap_segment
Xdiv  vin vout vfb 0 trim0 trim1 trim2 trim3 trim4 yelcap_div
Xcontrols vin 0 trim0 trim1 trim2 trim3 trim4 range core_controls code={code} range={range}

* Probes, each a 0 V source in the loop and a current injection beside it.
* The VG probe also opens the boost path from VOUT through the EA.
Vprobe_fb vfb vfb_amp dc 0 ac 0
Iprobe_fb 0 vfb dc 0 ac 0
Vprobe_vg vg_amp vg dc 0 ac 0
Iprobe_vg 0 vg_amp dc 0 ac 0

* Core rail
Xdec  vout 0 core_decap
Iload vout 0 {iload}

.control
op
* The output must sit within 3% of the code's nominal value, 1.2 V moved
* by the trim's design step of 0.19% a code
if abs(v(vout) - nominal_out) > 0.036
  echo "the output is outside 3% of its nominal value at this code"
  quit
end

* Voltage, then current injection at VFB. The sources are altered in
* place: a reset would rebuild the whole netlist for each analysis.
alter vprobe_fb ac = 1
ac dec 40 10 1g
set fb_voltage_run = $curplot
alter vprobe_fb ac = 0
alter iprobe_fb ac = 1
ac dec 40 10 1g
set fb_current_run = $curplot

* The same at VG
alter iprobe_fb ac = 0
alter vprobe_vg ac = 1
ac dec 40 10 1g
set vg_voltage_run = $curplot
alter vprobe_vg ac = 0
alter iprobe_vg ac = 1
ac dec 40 10 1g

* Loop gain at each break from its two injections (Tian's method)
let vx_v = {$fb_voltage_run}.v(vfb)
let iv_v = {$fb_voltage_run}.i(vprobe_fb)
let vx_i = {$fb_current_run}.v(vfb)
let iv_i = {$fb_current_run}.i(vprobe_fb)
let d = 2 * (iv_v * vx_i - vx_v * iv_i) + vx_v + iv_i
let loop_gain = -1 / (1 - 1 / d)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
wrdata loop_gain.dat loop_gain

let vx_v = {$vg_voltage_run}.v(vg_amp)
let iv_v = {$vg_voltage_run}.i(vprobe_vg)
let vx_i = v(vg_amp)
let iv_i = i(vprobe_vg)
let d = 2 * (iv_v * vx_i - vx_v * iv_i) + vx_v + iv_i
let loop_gain_vg = -1 / (1 - 1 / d)
let gain_vg_db = db(loop_gain_vg)
let phase_vg_deg = 180 / pi * cph(loop_gain_vg)

* Margin at each break. A crossing that is not found leaves no margin, and
* so no pm_deg.
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
meas ac gain_10k_db find gain_db at=10k
meas ac ugf_vg when gain_vg_db=0 fall=1
meas ac phase_ugf_vg find phase_vg_deg at=ugf_vg
let pm_fb_deg = 180 + phase_ugf
let pm_vg_deg = 180 + phase_ugf_vg
let ugf_mhz = ugf / 1e6
let ugf_vg_mhz = ugf_vg / 1e6
print pm_fb_deg pm_vg_deg ugf_mhz ugf_vg_mhz

* Phase margin is the worse of the two breaks
if pm_fb_deg < pm_vg_deg
  let pm_deg = pm_fb_deg
else
  let pm_deg = pm_vg_deg
end
print pm_deg
.endc

.end

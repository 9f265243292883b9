Yelcap segment gate bench
* ---------------------------------------------------------------------------
* segment_gate.sp  Range switch and segment gate time constant
* ---------------------------------------------------------------------------

.option num_threads=1
.param iload=10m
.csparam load={iload}

* Segment alone, joined, with VOUT held at 1.2 V and VG driven
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Vout    vout 0 1.2
Vgate   vin vg dc 0.5 ac 0
Rrange  vin range 10k
Xseg    vin vg vout 0 range yelcap_segment

.control
* The segment alone converges by plain Newton at each point, so each
* keeps its first try where a configuration skips it
option noopiter=0

* Gate voltage for the segment's share of the load
dc vgate 0.1 1.5 1m
let segment_current = i(vout)
let vsg = -1
meas dc vsg when segment_current=$&load cross=1
if vsg < 0
  echo "segment_gate: no gate voltage in the sweep carries the load"
  quit
end

* The switch and the gate node form one pole, from VG to GATE
alter vgate dc = $&vsg
alter vgate ac = 1
ac dec 40 1e6 1e11
let gain = mag(v(xseg.gate))
let corner = -1
meas ac corner when gain=0.70711 fall=1
if corner < 0
  echo "segment_gate: the gate follows VG beyond 100 GHz"
  quit
end
let tau_ns = 1e9 / (2 * pi * corner)
let pole_mhz = corner / 1e6
print tau_ns pole_mhz
.endc

.end

Yelcap regulation bench
* ---------------------------------------------------------------------------
* regulation.sp  Output error over load, and pass gate margin
* ---------------------------------------------------------------------------

.include ../spice/yelcap_core.spice
.include rail.inc
.option num_threads=1

* Loads double in the high range
.param range=0
.csparam load_scale={1 + range}

* The kit's mismatch switch, set in the mismatch samples, which skip the
* no-load point and the line sweeps: those are printed or drawn in the
* datasheet and judge nothing.
.csparam mismatch_run={MC_MM_SWITCH}

* Supply and reference
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source

* Regulator and core rail
Xdut  vin vout vref 0 vin regulator range={range}
Xdec  vout 0 core_decap
Iload vout 0 100u

.control
* Curve files with one scale column and a header
set wr_singlescale
set wr_vecnames

* 21 points: the error peaks at an end of the range, and the margins are
* read at the ends
let load_low  = 100u * load_scale
let load_high = 10m * load_scale
let load_step = (load_high - load_low) / 20
dc iload $&load_low $&load_high $&load_step
wrdata regulation_load.dat v(vout)

* Worst error against 1.2 V
let error = abs(v(vout) - 1.2) / 1.2 * 100
meas dc error_pct max error

* Pass gate above the EA floor at full load. The floor is the folding node
* plus 0.1 V for the output cascode, where it leaves saturation.
let gate_margin = v(xdut.xcore.vg) - v(xdut.xcore.xea.f1) - 0.1
let vg_margin_mv = gate_margin[length(gate_margin) - 1] * 1000
print vg_margin_mv

* Pass gate below the EA ceiling at the lightest load. The ceiling is the
* mirror node less 0.1 V for the PMOS output cascode.
let gate_headroom = v(xdut.xcore.xea.pa) - 0.1 - v(xdut.xcore.vg)
let vg_headroom_mv = gate_headroom[0] * 1000
print vg_headroom_mv

* Error with no load, printed only
if mismatch_run = 0
  alter iload dc = 0
  op
  let error_noload_pct = (v(vout) - 1.2) / 1.2 * 100
  print error_noload_pct
end

* Line regulation at full and lightest load. It runs after the last figure,
* since it leaves iload altered.
if mismatch_run = 0
  alter iload dc = $&load_high
  dc vsupply 1.62 1.98 40m
  set sweep_high = $curplot
  alter iload dc = $&load_low
  dc vsupply 1.62 1.98 40m
  let vout_10m  = {$sweep_high}.v(vout)
  let vout_100u = v(vout)
  wrdata regulation_line.dat vout_10m vout_100u
end
.endc

.end

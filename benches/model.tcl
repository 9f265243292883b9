# ---------------------------------------------------------------------------
# model.tcl  Verilog-A model fitted and compared at one corner
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require fileutil
package require math::optimize

set root [pwd]
source [file join $root benches decks.tcl]

# With --fit-only the bench stops once the cards are written: the logic
# bench fits the model this way and runs nothing else of this bench.
set fit_only [expr {[lindex $argv 0] eq "--fit-only"}]
set osdi [file join $root build model yelcap.osdi]
set top  [file join $root spice yelcap_core.spice]
set rail [file join $bench_dir rail.inc]
set pi   3.141592653589793

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set params  [file join $dir params.spice]
set temp    $env(SIGNOFF_TEMP)
if {![file exists $osdi]} {
    fail "$osdi is missing; run make model"
}

# ---------------------------------------------------------------------------
# Operating points of the whole regulator
# ---------------------------------------------------------------------------

set loads {100u 1m 10m}
set load_value {100u 100e-6 1m 1e-3 10m 10e-3}

set op [simulate operating transistors "
.include $top
.include $rail
.option num_threads=1
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source
Xdut    vin vout vref 0 vin regulator
Xdec    vout 0 core_decap
Iload   vout 0 1m
.control
foreach load [join $loads]
  alter iload dc = \$load
  op
  echo \"vin_\$load = \$&v(xdut.vin_core)\"
  echo \"vout_\$load = \$&v(xdut.vout_core)\"
  echo \"vg_\$load = \$&v(xdut.xcore.vg)\"
  echo \"vfb_\$load = \$&v(xdut.xcore.vfb)\"
end
.endc"]

foreach load $loads {
    foreach node {vin vout vg vfb} {
        set ${node}_op($load) [need $op ${node}_$load operating]
    }
}

# ---------------------------------------------------------------------------
# Error amplifier, small signal
# ---------------------------------------------------------------------------

# The EA with its bias generator, VG held where the loop holds it at 1 mA
set ea_fixture "
.include $top
.option num_threads=1
.param afb=0 avin=0 ag=0 aout=0
Vin   vin 0 dc $vin_op(1m) ac {avin}
Ren   vin en 10k
Xbias vin 0 en vbp vbn yelcap_bias
Xea   vin 0 vbp vbn vref vfb vout vg yelcap_ea
Vref  vref 0 0.6
Vfb   vfb 0 dc $vfb_op(1m) ac {afb}
Vout  vout 0 dc $vout_op(1m) ac {aout}
Vg    vg 0 dc $vg_op(1m) ac {ag}"

set ea [simulate ea_ac transistors "$ea_fixture
.control
op
let iq = -i(vin) - i(vg)
echo \"iq = \$&iq\"
alterparam afb=1
reset
ac dec 10 100 1g
wrdata ea_fb.dat i(vg) i(vfb)
alterparam afb=0
alterparam ag=1
reset
ac dec 10 100 1g
wrdata ea_out.dat i(vg)
alterparam ag=0
alterparam avin=1
reset
ac dec 10 100 1g
wrdata ea_vin.dat i(vg)
.endc"]

set iq [positive [need $ea iq ea_ac] iq]
set fb  [read_ac [file join $dir ea_ac ea_fb.dat]]
set out [read_ac [file join $dir ea_ac ea_out.dat]]
set vin [read_ac [file join $dir ea_ac ea_vin.dat]]

lassign [fit_transconductance $fb] gm1 ffold

# Input capacitance at VFB, at 1 MHz
lassign [at_frequency $fb 1e6] frequency - - - input_im
set cin [positive [expr {-$input_im / (2 * $pi * $frequency)}] cin]

# Output resistance and capacitance at VG, and their share to VIN
set r1 [positive [expr {-1.0 / [lindex [at_frequency $out 100] 1]}] r1]
set c1_total {}
set c1_vin {}
foreach row $out vin_row $vin {
    set frequency [lindex $row 0]
    if {$frequency >= 1e5 && $frequency <= 1e7} {
        lappend c1_total [expr {-[lindex $row 2] / (2 * $pi * $frequency)}]
        lappend c1_vin [expr {[lindex $vin_row 2] / (2 * $pi * $frequency)}]
    }
}
set c1_total [positive [median $c1_total] c1]
set c1in [expr {max(0.0, min([median $c1_vin], $c1_total))}]
set c1 [expr {$c1_total - $c1in}]
set kin [expr {[lindex [at_frequency $vin 100] 1] * $r1}]
set kin [expr {max(0.0, min($kin, 1.5))}]
set vg0 [expr {$vg_op(1m) - $kin * $vin_op(1m)}]

# ---------------------------------------------------------------------------
# Error amplifier, large signal and boost
# ---------------------------------------------------------------------------

set up   [expr {$vfb_op(1m) + 0.2}]
set down [expr {$vfb_op(1m) - 0.2}]
set step_source "pwl(0 $vfb_op(1m) 100n $vfb_op(1m) 101n $up 1u $up 1.001u $down 2u $down)"
set ea_step [simulate ea_step transistors "[replace_once $ea_fixture "dc $vfb_op(1m) ac {afb}" $step_source]
.control
tran 1n 2u
meas tran isrc avg i(vg) from=0.8u to=1u
meas tran isnk_neg avg i(vg) from=1.8u to=2u
let isnk = -isnk_neg
print isnk
.endc"]
set isrc [positive [need $ea_step isrc ea_step] isrc]
set isnk [positive [need $ea_step isnk ea_step] isnk]

# Output swing: the VG where the full pull-down or pull-up current halves.
# The floor lies below the loop's VG and the roof above it, so each sweep
# covers its own side, on the same 5 mV grid from 0 V.
set vg_split [expr {0.005 * floor($vg_op(1m) / 0.005)}]
set ea_swing [simulate ea_swing transistors "$ea_fixture
.control
* With its output railed the fixture's points mostly converge by plain
* Newton, so each keeps its first try (the configuration skips it)
option noopiter=0
alter vfb dc = $down
dc vg 0 $vg_split 0.005
let sink = -i(vg)
meas dc vfloor when sink=[expr {$isnk / 2}] cross=1
alter vfb dc = $up
dc vg $vg_split $vin_op(1m) 0.005
let source = i(vg)
meas dc vtop when source=[expr {$isrc / 2}] cross=last
let vroof = $vin_op(1m) - vtop
print vroof
.endc"]
set vfloor [positive [need $ea_swing vfloor ea_swing] vfloor]
set vroof  [positive [need $ea_swing vroof ea_swing] vroof]

# Boost: VG current after a 50 mV fall of VOUT with a 1 ns edge
set fall 0.05
set low [expr {$vout_op(1m) - $fall}]
simulate ea_boost transistors "[replace_once $ea_fixture "dc $vout_op(1m) ac {aout}" "pwl(0 $vout_op(1m) 100n $vout_op(1m) 101n $low)"]
.control
tran 0.2n 1.1u
linearize
wrdata ea_boost.dat i(vg) i(vout)
.endc"
set boost [read_real [file join $dir ea_boost ea_boost.dat]]

set before [lindex [at_frequency $boost 99e-9] 1]
set samples {}
set charge 0.0
set previous {}
foreach row $boost {
    lassign $row time ig iout
    if {$time >= 100.5e-9} {
        lappend samples [list [expr {$time - 100.5e-9}] [expr {$ig - $before}]]
    }
    if {$previous ne ""} {
        lassign $previous t0 iout0
        set charge [expr {$charge + ($iout + $iout0) / 2 * ($time - $t0)}]
    }
    set previous [list $time $iout]
}
set first_out [lindex $boost 0 2]
set last_time [lindex $boost end 0]
set charge [expr {$charge - $first_out * ($last_time - [lindex $boost 0 0])}]
set cb [positive [expr {abs($charge) / $fall}] cb]

# Fit gmb, the high-pass time constant and the boost path's lag to the
# current, which also passes the folding pole. The response to the step is
# a sum of three exponentials, one for each time constant.
set tauf [expr {1.0 / (2 * $pi * $ffold)}]
proc boost_terms {gmb tauh taul} {
    global fall tauf
    set poles [list [expr {1.0 / $tauh}] [expr {1.0 / $taul}] [expr {1.0 / $tauf}]]
    set terms {}
    foreach pk $poles {
        set product 1.0
        foreach pj $poles {
            if {$pj != $pk} {
                set product [expr {$product * ($pj - $pk)}]
            }
        }
        lappend terms $pk $product
    }
    list $terms [expr {-$gmb * $fall / ($taul * $tauf)}]
}
proc boost_error {gmb_us tauh_ns taul_ns} {
    global samples tauf
    set taul [expr {$taul_ns * 1e-9}]
    set tauh [expr {$tauh_ns * 1e-9}]
    if {$gmb_us <= 0 || $taul_ns <= 0.05 || $tauh_ns <= 0.05
        || abs($taul - $tauf) < 1e-12 || abs($tauh - $tauf) < 1e-12 || abs($tauh - $taul) < 1e-12} {
        return 1e30
    }
    # Each pole's weight depends on the parameters alone, so it is worked
    # out once for all the samples
    lassign [boost_terms [expr {$gmb_us * 1e-6}] $tauh $taul] terms scale
    set sum 0.0
    foreach sample $samples {
        lassign $sample t i
        set response 0.0
        foreach {pk product} $terms {
            set response [expr {$response + exp(-$pk * $t) / $product}]
        }
        set sum [expr {$sum + pow($i - $scale * $response, 2)}]
    }
    return [expr {$sum * 1e12}]
}
set peak 0.0
foreach sample $samples {
    set peak [expr {max($peak, -[lindex $sample 1])}]
}
set fit [math::optimize::nelderMead boost_error [list [expr {2 * $peak / $fall * 1e6}] 40.0 10.0] \
    -maxiter 600 -ftol 1e-10]
lassign [dict get $fit x] gmb_us tauh_ns taul_ns
set gmb  [positive [expr {$gmb_us * 1e-6}] gmb]
set rb   [positive [expr {$tauh_ns * 1e-9 / $cb}] rb]
set flag [positive [expr {1.0 / (2 * $pi * $taul_ns * 1e-9)}] flag]
set boost_residual [expr {sqrt([dict get $fit y] * 1e-12 / [llength $samples]) / $peak}]

# ---------------------------------------------------------------------------
# Pass device, Miller capacitor and nulling resistor
# ---------------------------------------------------------------------------

# The pass cell at the loop's 1 mA input and output voltages. Cc and Rz
# come with the channel off (VG at VIN): the admittance from VOUT into VG
# is that of Cgd beside Cc in series with Rz.
set vin_pass $vin_op(1m)
set pass_fixture "
.option num_threads=1
.param ag=0 aout=0
Vin   vin 0 dc $vin_pass
Vg    vg 0 dc $vin_pass ac {ag}
Vout  vout 0 dc $vout_op(1m) ac {aout}
Xpass vin vg vout 0 yelcap_pass"

simulate compensation transistors "$pass_fixture
.control
alterparam aout=1
reset
ac dec 10 10k 100meg
wrdata compensation.dat i(vg)
.endc"
set branch [read_ac [file join $dir compensation compensation.dat]]

proc branch_admittance {frequency cgd cc rz} {
    global pi
    set w [expr {2 * $pi * $frequency}]
    set denominator [expr {1 + pow($w * $cc * $rz, 2)}]
    list [expr {pow($w * $cc, 2) * $rz / $denominator}] \
        [expr {$w * $cgd + $w * $cc / $denominator}]
}
proc branch_error {cgd_pf cc_pf rz_k} {
    global branch
    if {$cgd_pf < 0 || $cc_pf <= 0 || $rz_k <= 0} {
        return 1e30
    }
    set sum 0.0
    foreach row $branch {
        lassign $row frequency re im
        lassign [branch_admittance $frequency [expr {$cgd_pf * 1e-12}] \
            [expr {$cc_pf * 1e-12}] [expr {$rz_k * 1e3}]] model_re model_im
        set sum [expr {$sum + pow(log(hypot($model_re, $model_im) / hypot($re, $im)), 2)
            + pow(atan2($model_im, $model_re) - atan2($im, $re), 2)}]
    }
    return $sum
}
lassign [at_frequency $branch 1e4] frequency re im
set cc_start [expr {$im / (2 * $pi * $frequency)}]
lassign [at_frequency $branch 1e6] frequency re im
set rz_start [expr {$re / pow(2 * $pi * $frequency * $cc_start, 2)}]
set fit [math::optimize::nelderMead branch_error \
    [list [expr {0.02 * $cc_start * 1e12}] [expr {0.98 * $cc_start * 1e12}] [expr {$rz_start / 1e3}]] \
    -maxiter 800 -ftol 1e-12]
lassign [dict get $fit x] cgd_off_pf cc_pf rz_k
set cc [positive [expr {$cc_pf * 1e-12}] cc]
set rz [positive [expr {$rz_k * 1e3}] rz]
set compensation_residual [expr {sqrt([dict get $fit y] / [llength $branch])}]

# DC sweep of the gate at the loop's drain voltage, then the gate voltages
# of the two ends of the load step
set vsd [expr {$vin_pass - $vout_op(1m)}]
set pass [simulate pass_dc transistors "[replace_once $pass_fixture "dc $vin_pass ac {ag}" "dc 0"]
.control
* The pass device alone converges by plain Newton at each point
option noopiter=0
dc vg 0 $vin_pass 0.002
let id = -i(vin)
wrdata pass_dc.dat id
meas dc vg_100u when id=100u
meas dc vg_1m when id=1m
meas dc vg_10m when id=10m
.endc"]
foreach load $loads {
    set vg_pass($load) [need $pass vg_$load pass_dc]
}
# From 10 uA, the least that either segment carries in regulation (the
# high range with no load), to 30 mA
set sweep {}
foreach row [read_real [file join $dir pass_dc pass_dc.dat]] {
    lassign $row vg id
    if {$id >= 10e-6 && $id <= 30e-3} {
        lappend sweep [list [expr {$vin_pass - $vg}] $id]
    }
}
if {[llength $sweep] < 20} {
    fail "the pass sweep spans too few points between 10 uA and 30 mA"
}

# EKV interpolation with mobility reduction, fitted on the logarithm of the
# current. Without theta the fit bent n to reach both ends, and the gate
# moved 5% too far over the load step at slow_cold.
set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
proc ekv {vsg ispec vt n theta} {
    global ut
    set x [expr {($vsg - $vt) / (2 * $n * $ut)}]
    set q [expr {$x > 40 ? $x : log(1 + exp($x))}]
    expr {$ispec * $q * $q / (1 + $theta * $q)}
}
proc ekv_error {log_ispec vt n theta} {
    global sweep
    if {$n < 1 || $n > 3 || $theta < 0} {
        return 1e30
    }
    set ispec [expr {exp($log_ispec)}]
    set sum 0.0
    foreach point $sweep {
        lassign $point vsg id
        set sum [expr {$sum + pow(log([ekv $vsg $ispec $vt $n $theta] / $id), 2)}]
    }
    return $sum
}
set fit [math::optimize::nelderMead ekv_error [list [expr {log(1e-3)}] 0.5 1.3 0.1] \
    -scale {1.0 0.1 0.2 0.1} -maxiter 3000 -ftol 1e-12]
lassign [dict get $fit x] log_ispec vt n theta
set ispec_sat [expr {exp($log_ispec)}]
set ekv_residual [expr {exp(sqrt([dict get $fit y] / [llength $sweep])) - 1}]

# Small signal at the three loads: gm2, gds, and the gate capacitances,
# from which the Cc branch found above is taken out
foreach load $loads {
    set ac [simulate pass_ac_$load transistors "[replace_once $pass_fixture "dc $vin_pass ac {ag}" "dc $vg_pass($load) ac {ag}"]
.control
alterparam ag=1
reset
ac lin 1 100k 100k
wrdata gate.dat i(vin) i(vout) i(vg)
alterparam ag=0
alterparam aout=1
reset
ac lin 1 100k 100k
wrdata drain.dat i(vout)
.endc"]
    lassign [lindex [read_ac [file join $dir pass_ac_$load gate.dat]] 0] frequency in_re in_im out_re out_im gate_re gate_im
    lassign [lindex [read_ac [file join $dir pass_ac_$load drain.dat]] 0] - drain_re
    set w [expr {2 * $pi * $frequency}]
    lassign [branch_admittance $frequency 0 $cc $rz] branch_re branch_im
    set gm2($load) [positive $in_re gm2]
    set gds($load) [positive [expr {-$drain_re - $branch_re}] gds]
    set cgs($load) [expr {$in_im / $w}]
    set cgd($load) [expr {($out_im - $branch_im) / $w}]
    set cgnd($load) [expr {(-$gate_im - $branch_im) / $w - $cgs($load) - $cgd($load)}]
}

# Channel-length modulation from gds at 10 mA, where the rejection row is
# set; the saturation current fit carried the factor (1 + lambda vsd)
set ratio [expr {$gds(10m) / 10e-3}]
set lambda [positive [expr {$ratio / (1 - $ratio * $vsd)}] lambda]
set ispec [expr {$ispec_sat / (1 + $lambda * $vsd)}]

# Capacitances as overlap plus a channel share that follows the sigmoid of
# the overdrive, solved from the two ends
proc two_point {c_low c_high share_low share_high} {
    if {abs($share_high - $share_low) < 1e-3} {
        return [list [expr {($c_low + $c_high) / 2}] 0.0]
    }
    set channel [expr {($c_high - $c_low) / ($share_high - $share_low)}]
    set overlap [expr {$c_low - $channel * $share_low}]
    if {$channel < 0 || $overlap < 0} {
        return [list [expr {max(0.0, ($c_low + $c_high) / 2)}] 0.0]
    }
    list $overlap $channel
}
foreach load {100u 10m} {
    set x [expr {($vin_pass - $vg_pass($load) - $vt) / (2 * $n * $ut)}]
    set share($load) [expr {1.0 / (1 + exp(-$x))}]
}
lassign [two_point $cgs(100u) $cgs(10m) $share(100u) $share(10m)] cgs0 cgsch
lassign [two_point $cgd(100u) $cgd(10m) $share(100u) $share(10m)] cgd0 cgdch
set cgnd_fit [expr {max(0.0, ($cgnd(100u) + $cgnd(10m)) / 2)}]

# ---------------------------------------------------------------------------
# Second segment and its range switch
# ---------------------------------------------------------------------------

# The segment's pass device is the pass cell's, so its channel and gate
# charge take the pass card. Joined, VG also carries the range switch, the
# pull-up and the segment's wiring, which the high range's load step feels.
# That capacitance to VSS, all that the segment's gate holds beyond the
# channel's Cgs and Cgd, is taken from the total current into VG at the gate
# voltages of the pass cell's 100 uA and 10 mA, since the switch's lag turns
# the channel current at VIN and VOUT partly imaginary. The pass cell's own
# Cgnd is not taken out: it holds the pass cell's gate bus and nulling
# resistor, not the segment's. The switch's on resistance comes from the pole from VG
# to the segment gate with the segment carrying 10 mA, over the gate
# capacitance of the pass device at 10 mA; the control's delay from RANGE
# to JOIN crossing half the supply, as one time constant.
set excess {}
foreach load {100u 10m} {
    simulate segment_ac_$load transistors "
.option num_threads=1
Vin    vin 0 dc $vin_pass
Vg     vg 0 dc $vg_pass($load) ac 1
Vout   vout 0 dc $vout_op(1m)
Vrange range 0 dc $vin_pass
Xseg   vin vg vout 0 range yelcap_segment
.control
option noopiter=0
ac lin 1 100k 100k
wrdata gate.dat i(vg)
.endc"
    lassign [lindex [read_ac [file join $dir segment_ac_$load gate.dat]] 0] frequency - gate_im
    set segment_gate [expr {-$gate_im / (2 * $pi * $frequency)}]
    lappend excess [expr {$segment_gate - $cgs($load) - $cgd($load)}]
}
set seg_cgnd [expr {max(0.0, ([lindex $excess 0] + [lindex $excess 1]) / 2)}]

set seg [simulate segment_gate transistors [bench_body segment_gate]]
set tau_switch [positive [expr {[need $seg tau_ns segment_gate] * 1e-9}] tau_switch]
set ron [positive [expr {$tau_switch / ($cgs(10m) + $cgd(10m))}] ron]

set join [simulate segment_join transistors "
.option num_threads=1
Vin   vin 0 dc $vin_pass
Vout  vout 0 dc $vout_op(1m)
Vrange range_src 0 pwl(0 0 100n 0 102n $vin_pass)
Rrange range_src range 10k
Xseg  vin vin vout 0 range yelcap_segment
.control
tran 2n 3u
meas tran t_join when v(xseg.join)=[expr {$vin_pass / 2}] rise=1
.endc"]
set tjoin [positive [expr {([need $join t_join segment_join] - 101e-9) / log(2)}] tjoin]

# ---------------------------------------------------------------------------
# Divider and rail
# ---------------------------------------------------------------------------

# The divider's admittance at VFB with VOUT held, then the transfer from
# VOUT with VFB open. A standing load on VOUT takes the DC current that the
# string's Thevenin resistance leaves over.
set div [simulate divider transistors "
.option num_threads=1
.include $rail
.param afb=1 aout=0
Vout  vout 0 dc $vout_op(1m) ac {aout}
Ifb   0 vfb dc 0 ac {afb}
Vdivin divin 0 dc $vin_op(1m)
Xdiv  divin vout vfb 0 trim0 trim1 trim2 trim3 trim4 yelcap_div
Xcontrols divin 0 trim0 trim1 trim2 trim3 trim4 range core_controls
Vrail rail 0 dc $vout_op(1m) ac 1
Xdec  rail 0 core_decap
.control
op
let idiv = -i(vout)
echo \"vfb = \$&v(vfb)\"
echo \"idiv = \$&idiv\"
ac dec 1 1k 1meg
set admittance_run = \$curplot
let yfb = 1 / v(vfb)
let gdiv = real(yfb\[0\])
let ctotal = imag(yfb\[3\]) / (2 * pi * 1meg)
let crail = -imag(i(vrail)\[3\]) / (2 * pi * 1meg)
echo \"gdiv = \$&gdiv\"
echo \"ctotal = \$&ctotal\"
echo \"crail = \$&crail\"
alterparam afb=0
alterparam aout=1
reset
ac dec 1 1k 1meg
let cff = imag(v(vfb)\[3\] * {\$admittance_run}.yfb\[3\]) / (2 * pi * 1meg)
echo \"cff = \$&cff\"
.endc"]
set vfb_div  [need $div vfb divider]
set idiv     [positive [need $div idiv divider] idiv]
set gdiv     [positive [need $div gdiv divider] gdiv]
set ratio    [expr {$vfb_div / $vout_op(1m)}]
set rtop     [positive [expr {1.0 / ($gdiv * $ratio)}] rtop]
set rbot     [positive [expr {1.0 / ($gdiv * (1 - $ratio))}] rbot]
set gbleed   [expr {max(0.0, ($idiv - $vout_op(1m) / ($rtop + $rbot)) / $vout_op(1m))}]
set cff      [expr {max(0.0, [need $div cff divider])}]
set cfb      [expr {max(0.0, [need $div ctotal divider] - $cff)}]
set crail [positive [need $div crail divider] crail]

# The ratio at every code, VFB open, and a straight line through them: the
# tap steps along the fine string
set codes [simulate divider_codes transistors "
.option num_threads=1
.include $rail
.param code=0
Vout  vout 0 dc $vout_op(1m)
Vdivin divin 0 dc $vin_op(1m)
Xdiv  divin vout vfb 0 trim0 trim1 trim2 trim3 trim4 yelcap_div
Xcontrols divin 0 trim0 trim1 trim2 trim3 trim4 range core_controls code={code}
.control
let k = 0
while k < 32
  alterparam code=\$&k
  reset
  op
  let ratio = v(vfb) / v(vout)
  echo \"ratio_\$&k = \$&ratio\"
  let k = k + 1
end
.endc"]
set sum_k 0.0; set sum_r 0.0; set sum_kk 0.0; set sum_kr 0.0
for {set k 0} {$k < 32} {incr k} {
    set code_ratio($k) [positive [need $codes ratio_$k divider_codes] ratio_$k]
    set sum_k  [expr {$sum_k + $k}]
    set sum_r  [expr {$sum_r + $code_ratio($k)}]
    set sum_kk [expr {$sum_kk + $k * $k}]
    set sum_kr [expr {$sum_kr + $k * $code_ratio($k)}]
}
set rstep  [expr {(32 * $sum_kr - $sum_k * $sum_r) / (32 * $sum_kk - $sum_k * $sum_k)}]
set ratio0 [positive [expr {($sum_r - $rstep * $sum_k) / 32}] ratio0]
set ratio_residual 0.0
for {set k 0} {$k < 32} {incr k} {
    set ratio_residual [expr {max($ratio_residual, abs($ratio0 + $rstep * $k - $code_ratio($k)) / $code_ratio($k))}]
}
set rtotal [expr {$rtop + $rbot}]

# ---------------------------------------------------------------------------
# Fitted cards
# ---------------------------------------------------------------------------

proc card {name module pairs} {
    set text ".model $name $module"
    foreach {key value} $pairs {
        append text "\n+ [format {%-7s = %.6g} $key $value]"
    }
    return $text
}
set cards [join [list \
    [card yelcap_ea_fit yelcap_ea_va [list gm1 $gm1 isrc $isrc isnk $isnk ffold $ffold \
        cin $cin r1 $r1 kin $kin vg0 $vg0 c1 $c1 c1in $c1in vfloor $vfloor vroof $vroof \
        gmb $gmb rb $rb cb $cb flag $flag iq $iq]] \
    [card yelcap_pass_fit yelcap_pass_va [list ispec $ispec vt $vt n $n theta $theta lambda $lambda \
        cgs0 $cgs0 cgsch $cgsch cgd0 $cgd0 cgdch $cgdch cgnd $cgnd_fit cc $cc rz $rz]] \
    [card yelcap_seg_fit yelcap_segment_va [list ispec $ispec vt $vt n $n theta $theta lambda $lambda \
        cgs0 $cgs0 cgsch $cgsch cgd0 $cgd0 cgdch $cgdch cgnd $seg_cgnd \
        tjoin $tjoin ron $ron]] \
    [card yelcap_div_fit yelcap_div_va [list rtotal $rtotal ratio0 $ratio0 rstep $rstep \
        cfb $cfb cff $cff gbleed $gbleed]]] \n\n]
fileutil::writeFile [file join $dir params.spice] \
    "* Generated by benches/model.tcl at $env(SIGNOFF_CORNER) from the cells of this corner\n$cards\n"

# Fit quality, printed without an equals sign so that none is taken for a
# figure
puts "fit: boost step residual [format %.1f [expr {100 * $boost_residual}]] % of its peak"
puts "fit: Cc branch residual [format %.2g $compensation_residual] (log magnitude and phase, rms)"
puts "fit: pass current residual [format %.1f [expr {100 * $ekv_residual}]] % rms, 10 uA to 30 mA"
puts "fit: Cgd with the channel off [format %.3g $cgd_off_pf] pF"
puts "fit: divider ratio off its straight line by [format %.2g [expr {100 * $ratio_residual}]] % at most over the 32 codes"
puts "fit: segment switch [format %.3g $tau_switch] s, control [format %.3g $tjoin] s"
if {$fit_only} {
    exit 0
}

# Calculator inputs at each load: node 1 is VG, node 2 is VOUT
foreach load $loads {
    set c_gate [expr {$c1 + $c1in + $cgs($load) + $cgnd($load)}]
    set r_out  [expr {1.0 / ($gds($load) + 1.0 / ($rtop + $rbot) + $gbleed)}]
    set text "# Generated by benches/model.tcl at $env(SIGNOFF_CORNER), $load load.\n# gm1 is referred to VOUT through the divider, Cc includes Cgd,\n# fboost is the boost's high-pass corner.\n"
    foreach {key value} [list gm1 [expr {$gm1 * $rbot / ($rtop + $rbot)}] gm2 $gm2($load) \
        R1 $r1 R2 $r_out C1 $c_gate C2 $crail Cc [expr {$cc + $cgd($load)}] Rz $rz \
        fboost [expr {1.0 / (2 * $pi * $rb * $cb)}]] {
        append text [format "%-6s %.6g\n" $key $value]
    }
    fileutil::writeFile [file join $dir poles_$load.op] $text
}

# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

foreach view {transistors model} {
    set step [simulate ${view}_loadstep $view [bench_body loadstep]]
    set undershoot($view) [need $step undershoot_mv ${view}_loadstep]

    # The high range's step, 0.2 to 20 mA, with the second segment joined
    set step [simulate ${view}_high_loadstep $view [bench_body loadstep {range 1}]]
    set high_undershoot($view) [need $step undershoot_mv ${view}_high_loadstep]

    # The output at the trim's ends and at the nominal code, 1 mA
    set ends [simulate ${view}_codes $view "
.include $top
.include $rail
.option num_threads=1
.param code=16
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source
Xdut    vin vout vref 0 vin regulator code={code}
Xdec    vout 0 core_decap
Iload   vout 0 1m
.control
foreach code 0 16 31
  alterparam code=\$code
  reset
  op
  echo \"vout_\$code = \$&v(vout)\"
end
.endc"]
    foreach code {0 16 31} {
        set vout_code($view,$code) [need $ends vout_$code ${view}_codes]
    }

    # Likewise a loop that the loop deck finds out of regulation gives no
    # margin; no row judges the model's margins, which are printed beside
    # the transistors' for the datasheet
    foreach load $loads {
        set loop [simulate ${view}_loop_$load $view [bench_body loop [list iload $load]]]
        if {[dict exists $loop pm_deg] && [dict exists $loop ugf_mhz]} {
            set pm($view,$load)  [dict get $loop pm_deg]
            set ugf($view,$load) [dict get $loop ugf_mhz]
        } else {
            puts "note: ${view}_loop_$load printed no pm_deg or ugf_mhz, see [file join $dir ${view}_loop_$load deck.log]"
        }
    }

    # A rail that the psrr deck finds out of regulation gives no rejection
    # figure. The bench then prints none either, so the rejection row fails
    # for want of a value, while the load step's figures still stand.
    set supply [simulate ${view}_psrr $view [bench_body psrr]]
    foreach frequency {10k 100k} {
        if {[dict exists $supply psrr_${frequency}_db]} {
            set psrr($view,$frequency) [dict get $supply psrr_${frequency}_db]
        } else {
            puts "note: ${view}_psrr printed no psrr_${frequency}_db, see [file join $dir ${view}_psrr deck.log]"
        }
    }
}


# Figures: the model's first, then the transistors' beside them
set error [expr {abs($undershoot(model) - $undershoot(transistors)) / $undershoot(transistors) * 100}]
puts [format "undershoot_error_pct = %.4g" $error]
puts [format "undershoot_mv = %.4g" $undershoot(model)]
puts [format "undershoot_transistors_mv = %.4g" $undershoot(transistors)]
set error [expr {abs($high_undershoot(model) - $high_undershoot(transistors)) / $high_undershoot(transistors) * 100}]
puts [format "high_undershoot_error_pct = %.4g" $error]
puts [format "high_undershoot_mv = %.4g" $high_undershoot(model)]
puts [format "high_undershoot_transistors_mv = %.4g" $high_undershoot(transistors)]

# The trim's reach at codes 0 and 31: the output's move from code 16
foreach code {0 31} {
    foreach view {model transistors} {
        set move($view) [expr {$vout_code($view,$code) - $vout_code($view,16)}]
    }
    puts [format "code_%d_error_pct = %.4g" $code [expr {abs($move(model) - $move(transistors)) / abs($move(transistors)) * 100}]]
    puts [format "code_%d_move_mv = %.4g" $code [expr {$move(model) * 1000}]]
    puts [format "code_%d_move_transistors_mv = %.4g" $code [expr {$move(transistors) * 1000}]]
}
foreach load $loads {
    foreach view {model transistors} suffix {"" _transistors} {
        if {[info exists pm($view,$load)]} {
            puts [format "pm_%s%s_deg = %.4g" $load $suffix $pm($view,$load)]
            puts [format "ugf_%s%s_mhz = %.4g" $load $suffix $ugf($view,$load)]
        }
    }
}
foreach frequency {10k 100k} {
    foreach view {model transistors} suffix {"" _transistors} {
        if {[info exists psrr($view,$frequency)]} {
            puts [format "psrr_%s%s_db = %.4g" $frequency $suffix $psrr($view,$frequency)]
        }
    }
}
if {[info exists psrr(model,10k)] && [info exists psrr(transistors,10k)]} {
    puts [format "psrr_10k_error_db = %.4g" [expr {abs($psrr(model,10k) - $psrr(transistors,10k))}]]
}

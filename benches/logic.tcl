# ---------------------------------------------------------------------------
# logic.tcl  Register bench: the RTL in Icarus around the regulator's model
# ---------------------------------------------------------------------------
# tclsh benches/logic.tcl [RTL [PARAMS]]
#
# Fits the model at the run's corner (benches/model.tcl --fit-only), or
# takes the fitted cards of PARAMS, which the bench's own tests give; then
# runs one ngspice transient in which d_cosim runs two registers of RTL
# (default rtl/yelcap_ctrl.sv) chained in Icarus (benches/logic_pair.sv).
# The first register's TRIM and RANGE drive the model's core through
# bridges with 2 ns edges and 1 kOhm; the second register takes the first
# one's SDO on an SCK skewed 20 ns late. A POR_N pulse at the end resets
# both loaded registers. Every check is against a reference of the two
# registers kept here, and against the model's own divider ratio. Prints
# failures and checks; exits non-zero when the bench cannot run.

package require Tcl 8.6
package require fileutil

set root [pwd]
source [file join $root benches decks.tcl]

if {$argc > 2} {
    fail "usage: tclsh benches/logic.tcl \[RTL \[PARAMS\]\]"
}
set needed {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_VDD}
if {$argc < 2} {
    lappend needed SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_CORNER
}
foreach name $needed {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir     [file normalize $env(SIGNOFF_DIR)]
set header  $env(SIGNOFF_HEADER)
set vdd     $env(SIGNOFF_VDD)
set osdi    [file join $root build model yelcap.osdi]
set top     [file join $root spice yelcap_core.spice]
set rail    [file join $bench_dir rail.inc]
set pair    [file join $bench_dir logic_pair.sv]
set rtl     [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root rtl yelcap_ctrl.sv]}]]

if {![file exists $osdi]} {
    fail "$osdi is missing; run make model"
}
if {![file readable $rtl]} {
    fail "no RTL $rtl"
}
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    fail "ngspice is not on PATH"
}
set ivlng [file join [file dirname [file dirname [lindex $ngspice 0]]] lib ngspice ivlng.so]
if {![file exists $ivlng]} {
    fail "ngspice's Icarus bridge $ivlng is missing"
}
file mkdir $dir

# ---------------------------------------------------------------------------
# The RTL compiled, and the model fitted at this corner
# ---------------------------------------------------------------------------

# The compiled register sits in the deck's folder and d_cosim is given its
# name alone: ngspice reads the .model line in lower case, and a path with a
# capital letter in it names no file.
file mkdir [file join $dir logic]
set vvp [file join $dir logic logic_pair.vvp]
if {[catch {exec iverilog -g2012 -o $vvp -s logic_pair $rtl $pair \
        > [file join $dir compile.log] 2>@1}]} {
    fail "iverilog failed, see [file join $dir compile.log]"
}

if {$argc == 2} {
    set params [file normalize [lindex $argv 1]]
    if {![file readable $params]} {
        fail "no fitted cards $params"
    }
} else {
    set fit_dir [file join $dir fit]
    file mkdir $fit_dir
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $fit_dir
    set status [catch {exec [info nameofexecutable] [file join $bench_dir model.tcl] --fit-only \
        > [file join $fit_dir fit.log] 2>@1} message]
    set env(SIGNOFF_DIR) $saved
    if {$status} {
        fail "the model's fit failed, see [file join $fit_dir fit.log]"
    }
    set params [file join $fit_dir params.spice]
}
set cards [fileutil::cat $params]
foreach key {ratio0 rstep} {
    if {![regexp "\\m$key\\s*=\\s*(\\S+)" $cards -> value] || ![string is double -strict $value]} {
        fail "$params has no $key"
    }
    set $key $value
}


# ---------------------------------------------------------------------------
# Stimulus, written together with the reference of the two registers
# ---------------------------------------------------------------------------
# Times are in ns. SCK runs at 10 MHz in bursts: SCK1 high for 50 ns from
# each rising edge, SCK2 the same 20 ns later. SDI and LE change between
# edges.

set period 100
set skew   20
foreach pin {rst por le sck1 sck2 sdi} level {1 1 0 0 0 0} {
    set wave($pin) [list [list 0 $level]]
    set now($pin) $level
}
proc drive {pin t level} {
    global wave now
    if {$now($pin) != $level} {
        lappend wave($pin) [list $t $level]
        set now($pin) $level
    }
}

# Reference registers, unknown until reset: 6-bit shift and shadow words
# and SDO
foreach r {1 2} {
    set shift($r) ""
    set shadow($r) ""
    set sdo($r) ""
}
proc reset_registers {} {
    global shift shadow sdo
    foreach r {1 2} {
        set shift($r) 32
        set shadow($r) 32
        set sdo($r) 1
    }
}
proc rise {r sdi} {
    global shift shadow now
    if {$now(le)} {
        set shadow($r) $shift($r)
    } else {
        set shift($r) [expr {(($shift($r) << 1) | $sdi) & 63}]
    }
}
proc fall {r} {
    global shift sdo
    set sdo($r) [expr {($shift($r) >> 5) & 1}]
}

# Checks to make on the waveforms once they are simulated
set samples {}
proc expect_sdo {t} {
    global samples sdo
    lappend samples [list sdo $t $sdo(1) $sdo(2)]
}
proc expect_words {t what} {
    global samples shadow
    lappend samples [list words $t $shadow(1) $shadow(2) $what]
}
proc expect_vout {t what {reference 16}} {
    global samples shadow
    lappend samples [list vout $t [expr {$shadow(1) >> 1}] $reference $what]
}
proc expect_steady {t0 t1 what} {
    global samples shadow
    lappend samples [list steady $t0 $t1 [expr {$shadow(1) >> 1}] $what]
}
proc expect_within {t low high what figure} {
    global samples
    lappend samples [list within $t $low $high $what $figure]
}

# One SCK cycle from its rising edge at t: SDO is checked before the edge
# and again after both registers' rising edges, where it must not yet have
# moved
proc cycle {t} {
    global sdo now skew
    expect_sdo [expr {$t - 5}]
    drive sck1 $t 1
    drive sck1 [expr {$t + 50}] 0
    drive sck2 [expr {$t + $skew}] 1
    drive sck2 [expr {$t + $skew + 50}] 0
    set chained $sdo(1)
    rise 1 $now(sdi)
    rise 2 $chained
    expect_sdo [expr {$t + $skew + 15}]
    fall 1
    fall 2
}

# Bits shifted in MSB first from time t, one SCK cycle each; returns the
# time of the next cycle
proc shift_in {t bits} {
    global period
    foreach bit $bits {
        drive sdi [expr {$t - 40}] $bit
        cycle $t
        incr t $period
    }
    return $t
}
proc latch {t} {
    global period
    drive le [expr {$t - 30}] 1
    cycle $t
    drive le [expr {$t + 45}] 0
    expr {$t + $period}
}
proc word_bits {code range} {
    set word [expr {($code << 1) | $range}]
    set bits {}
    for {set k 5} {$k >= 0} {incr k -1} {
        lappend bits [expr {($word >> $k) & 1}]
    }
    return $bits
}

# Load current, 1 mA outside the high-range test
set load [list [list 0 1e-3]]

# Reset: RST_N from high (so that Icarus sees its falling edge) low at
# 100 ns, released at 1 us with no SCK
drive rst 100 0
reset_registers
expect_words 900 "during reset"
drive rst 1000 1
expect_words 9500 "after reset"
expect_vout 9500 "after reset, the reference of the code checks" 16

# A latch after reset with nothing shifted must keep code 16 (R27)
set t [latch 10000]
expect_words [expr {$t + 3900}] "latch with no shift after reset"
expect_vout [expr {$t + 3900}] "latch with no shift after reset"
set t [expr {$t + 4000}]

# Every code in the low range, then one more code 16 so that the last
# code's move back is also checked
set settle 3500
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
foreach code [concat $codes 16] {
    set start $t
    set t [shift_in $t [word_bits $code 0]]
    expect_steady [expr {$start - 50}] [expr {$t - 35}] "while code $code is shifted in"
    set t [latch $t]
    incr t $settle
    expect_words [expr {$t - 100}] "code $code"
    expect_vout [expr {$t - 100}] "code $code"
}

# High range at code 16: the output stays within the specification's 3 %
# of 1.2 V at 1 mA and carries 20 mA within it (the second segment's gm
# moves the EA's output and so the output by a few mV: the range is not
# held to the trim's fraction of a step); back to 1 mA and the low range
set t [shift_in $t [word_bits 16 1]]
set t [latch $t]
incr t $settle
expect_words [expr {$t - 100}] "high range, 1 mA"
expect_within [expr {$t - 100}] 1.164 1.236 "high range, 1 mA" vout_high_1m_v
lappend load [list [expr {$t * 1e-9}] 1e-3] [list [expr {($t + 1000) * 1e-9}] 20e-3]
incr t 9000
expect_within [expr {$t - 100}] 1.164 1.236 "high range, 20 mA" vout_high_20m_v
lappend load [list [expr {$t * 1e-9}] 20e-3] [list [expr {($t + 1000) * 1e-9}] 1e-3]
incr t 9000
set start $t
set t [shift_in $t [word_bits 16 0]]
expect_steady [expr {$start - 50}] [expr {$t - 35}] "while the low range is shifted in, 20 mA just left"
set t [latch $t]
incr t $settle
expect_words [expr {$t - 100}] "back to the low range"
expect_vout [expr {$t - 100}] "back to the low range"

# The chain: twelve bits, the second register's word first, then one
# latch for both (R28)
set start $t
set t [shift_in $t [concat [word_bits 5 1] [word_bits 27 0]]]
expect_steady [expr {$start - 50}] [expr {$t - 35}] "while twelve bits pass the chain"
set t [latch $t]
incr t $settle
expect_words [expr {$t - 100}] "chain, second register code 5 in the high range"
expect_vout [expr {$t - 100}] "chain, first register code 27"

if {$shadow(1) != 54 || $shadow(2) != 11} {
    fail "the reference registers hold $shadow(1) and $shadow(2) after the chain, not 54 and 11"
}

# Brownout of the loaded chain: POR_N low for 1 us with RST_N high and SCK
# idle brings both registers back to the reset word, and a latch with no
# shift after it keeps code 16 in both
drive por [expr {$t + 100}] 0
reset_registers
expect_words [expr {$t + 1000}] "in power-on reset"
expect_sdo [expr {$t + 1000}]
drive por [expr {$t + 1100}] 1
incr t 4000
expect_words [expr {$t - 100}] "after the power-on reset"
expect_vout [expr {$t - 100}] "after the power-on reset"
expect_sdo [expr {$t - 100}]
set t [latch $t]
incr t $settle
expect_words [expr {$t - 100}] "latch with no shift after the power-on reset"
expect_vout [expr {$t - 100}] "latch with no shift after the power-on reset"
set stop $t

proc pwl {points scale} {
    set text "pwl("
    set previous ""
    foreach point $points {
        lassign $point t level
        set value [expr {$level * $scale}]
        if {$previous ne ""} {
            append text " [format %.6g [expr {$t * 1e-9}]] $previous"
        }
        append text " [format %.6g [expr {($t + ($previous eq "" ? 0 : 2)) * 1e-9}]] $value"
        set previous $value
    }
    append text ")"
}

# ---------------------------------------------------------------------------
# The deck
# ---------------------------------------------------------------------------

set outputs {sdo1 t1_4 t1_3 t1_2 t1_1 t1_0 r1 sdo2 t2_4 t2_3 t2_2 t2_1 t2_0 r2}
set load_points {}
foreach point $load {
    lassign $point time current
    append load_points " [format %.6g $time] $current"
}
set body "
.include $top
.include $rail
.option num_threads=1
Vsupply vsrc 0 {vdd}
Rsupply vsrc vin 0.5
Xref    vref 0 ref_source
Rstrap_in  vin vin_core 0.5
Rstrap_out vout_core vout 0.5
Xcore   vin_core vout_core vout vref 0 en por_n trim0 trim1 trim2 trim3 trim4 range yelcap_core
Ren     vin en 10k
Cpor    por_n 0 5f
Xdec    vout 0 core_decap
Iload   vout 0 pwl($load_points)

* Register inputs from the bench, 2 ns edges, read at the middle of VIN
Vrst  rst_a  0 [pwl $wave(rst) $vdd]
Vpor  por_a  0 [pwl $wave(por) $vdd]
Vle   le_a   0 [pwl $wave(le) $vdd]
Vsck1 sck1_a 0 [pwl $wave(sck1) $vdd]
Vsck2 sck2_a 0 [pwl $wave(sck2) $vdd]
Vsdi  sdi_a  0 [pwl $wave(sdi) $vdd]
Ain   \[rst_a por_a le_a sck1_a sck2_a sdi_a\] \[rst_d por_d le_d sck1_d sck2_d sdi_d\] to_logic
.model to_logic adc_bridge(in_low=[expr {0.45 * $vdd}] in_high=[expr {0.55 * $vdd}])

* The two registers in Icarus; the first listed node is the vector's MSB
Apair \[rst_d por_d le_d sck1_d sck2_d sdi_d\] \[[join [lmap n $outputs {string cat $n _d}]]\] pair
.model pair d_cosim simulation=\"$ivlng\" sim_args=\[\"logic_pair.vvp\"\]

* Outputs at VIN level with 2 ns edges; the first register's drive the
* core's pins through 1 kOhm
Aout  \[[join [lmap n $outputs {string cat $n _d}]]\] \[[join $outputs]\] to_pins
.model to_pins dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=2n t_fall=2n)
Rtrim0 t1_0 trim0 1k
Rtrim1 t1_1 trim1 1k
Rtrim2 t1_2 trim2 1k
Rtrim3 t1_3 trim3 1k
Rtrim4 t1_4 trim4 1k
Rrange r1   range 1k

.control
tran 5n [format %.6g [expr {$stop * 1e-9}]] 0 20n
linearize v(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(range) v(sdo1) v(sdo2) v(t2_0) v(t2_1) v(t2_2) v(t2_3) v(t2_4) v(r2)
wrdata logic.dat v(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(range) v(sdo1) v(sdo2) v(t2_0) v(t2_1) v(t2_2) v(t2_3) v(t2_4) v(r2)
.endc"
simulate logic model $body
set log [fileutil::cat [file join $dir logic deck.log]]
if {[regexp -line {^.*mismatched XSPICE/co-simulator.*$} $log line]} {
    fail "d_cosim did not run the registers: [string trim $line]"
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

set columns {vout trim0 trim1 trim2 trim3 trim4 range sdo1 sdo2 t2_0 t2_1 t2_2 t2_3 t2_4 r2}
set rows [read_real [file join $dir logic logic.dat]]
set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
if {abs($step - 5e-9) > 1e-12 || [lindex $rows end 0] < ($stop - 1) * 1e-9} {
    fail "logic.dat is not on a 5 ns grid to [expr {$stop / 1000.0}] us"
}
proc row_at {t} {
    global rows
    set row [lindex $rows [expr {round($t / 5.0)}]]
    if {abs([lindex $row 0] - $t * 1e-9) > 1e-12} {
        fail "no sample at $t ns"
    }
    return $row
}
proc value {row name} {
    global columns
    lindex $row [expr {[lsearch -exact $columns $name] + 1}]
}

set checks 0
set failures 0
proc check {ok text} {
    global checks failures
    incr checks
    if {!$ok} {
        incr failures
        puts "miss: $text"
    }
}
proc bit_ok {level bit} {
    global vdd
    expr {$bit ? $level > 0.9 * $vdd : $level < 0.1 * $vdd}
}
proc ratio {code} {
    global ratio0 rstep
    expr {$ratio0 + $rstep * $code}
}
# The output expected at a code from the reference code's, and the least
# step there
proc expected {code reference} {
    global vout_ref
    expr {$vout_ref * [ratio $reference] / [ratio $code]}
}
proc least_step {code reference} {
    global rstep
    expr {[expected $code $reference] * abs($rstep) / [ratio $code]}
}

set pins1 {range trim0 trim1 trim2 trim3 trim4}
set pins2 {r2 t2_0 t2_1 t2_2 t2_3 t2_4}
set vout_ref ""
set worst_lsb 0.0
foreach sample $samples {
    set kind [lindex $sample 0]
    switch -- $kind {
        sdo {
            lassign $sample - t want1 want2
            set row [row_at $t]
            check [bit_ok [value $row sdo1] $want1] "SDO1 at $t ns is [format %.3f [value $row sdo1]] V, the reference has $want1"
            check [bit_ok [value $row sdo2] $want2] "SDO2 at $t ns is [format %.3f [value $row sdo2]] V, the reference has $want2"
        }
        words {
            lassign $sample - t word1 word2 what
            set row [row_at $t]
            foreach pins [list $pins1 $pins2] word [list $word1 $word2] r {1 2} {
                for {set k 0} {$k < 6} {incr k} {
                    set pin [lindex $pins $k]
                    set want [expr {($word >> $k) & 1}]
                    check [bit_ok [value $row $pin] $want] \
                        "$what: register $r pin $pin is [format %.3f [value $row $pin]] V at $t ns, the reference has $want"
                }
            }
        }
        vout {
            lassign $sample - t code reference what
            set vout [value [row_at $t] vout]
            if {$vout_ref eq ""} {
                # The first reading is the reference of the others
                set vout_ref $vout
                puts [format "vout_code16_v = %.5f" $vout]
                continue
            }
            set lsb [least_step $code $reference]
            set off [expr {($vout - [expected $code $reference]) / $lsb}]
            set worst_lsb [expr {max($worst_lsb, abs($off))}]
            check [expr {abs($off) < 0.4}] \
                "$what: output [format %.5f $vout] V at $t ns, [format %.2f $off] of a step from the model's ratio"
        }
        steady {
            lassign $sample - t0 t1 code what
            set first [row_at $t0]
            set lsb [least_step $code 16]
            foreach name [concat vout $pins1] {
                set low [value $first $name]
                set high $low
                for {set t $t0} {$t <= $t1} {incr t 5} {
                    set v [value [row_at $t] $name]
                    set low [expr {min($low, $v)}]
                    set high [expr {max($high, $v)}]
                }
                set limit [expr {$name eq "vout" ? 0.4 * $lsb : 0.1 * $vdd}]
                check [expr {$high - $low < $limit}] \
                    "$what: $name moved [format %.4f [expr {$high - $low}]] V from $t0 to $t1 ns"
            }
        }
        within {
            lassign $sample - t low high what figure
            set vout [value [row_at $t] vout]
            puts [format "%s = %.5f" $figure $vout]
            check [expr {$vout >= $low && $vout <= $high}] \
                "$what: output [format %.5f $vout] V at $t ns, outside $low to $high V"
        }
    }
}

puts "note: worst output off the model's ratio [format %.3f $worst_lsb] of a step"
puts "checks = $checks"
puts "failures = $failures"

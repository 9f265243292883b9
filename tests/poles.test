# ---------------------------------------------------------------------------
# poles.test  Known-answer tests of the pole calculator
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest
package require fileutil
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root calc poles.tcl]
source $script

# ngspice writes its data into the folder it runs in, so every run goes to
# a fresh folder outside the repository.
set scratch [fileutil::maketempdir -prefix poles]
configure -tmpdir $scratch
set runs [makeDirectory runs]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Loop gain of deck poles_NAME.sp, written by its wrdata
proc simulate {name} {
    global cases runs
    set data [file join $runs poles_$name.txt]
    if {[file exists $data]} {
        return $data
    }
    set here [pwd]
    cd $runs
    try {
        set log [exec ngspice -b [file join $cases poles_$name.sp] 2>@1]
    } finally {
        cd $here
    }
    if {![file exists $data]} {
        error "ngspice wrote no poles_$name.txt:\n$log"
    }
    return $data
}

proc fitted {name} {
    set band [poles::band [poles::read_ac [simulate $name]]]
    return [poles::fit [dict get $band points]]
}

proc expressed {name} {
    global cases
    return [poles::expressions [poles::read_op [file join $cases poles_$name.op]]]
}

# Exit status and output of the command line
proc calculate {args} {
    global script
    set failed [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind ne "CHILDSTATUS"} {
        error "cannot run $script: $output"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

# ---------------------------------------------------------------------------
# Two poles, no nulling resistor
# ---------------------------------------------------------------------------

# poles_two_pole.sp has the hand calculation: Rz = 0 leaves a quadratic,
#   1e-10 + 2.5705e-14 s + 6.05e-22 s^2
# with roots at 619.22 Hz and 6.7615 MHz, and the zero gm2 / (2 pi Cc) =
# 159.15 MHz in the right half plane. The data fit the model exactly.
test two-pole-fit {fit within 1% of the quadratic's roots} -body {
    set fit [fitted two_pole]
    list [dict get $fit complex] \
        [near [dict get $fit p1]      619.22   0.01] \
        [near [dict get $fit p2]      6.7615e6 0.01] \
        [near [dict get $fit z]      -159.15e6 0.01] \
        [near [dict get $fit dc_gain] 2500     0.01] \
        [expr {[dict get $fit residual] < 1e-4}]
} -result {0 1 1 1 1 1}

# By hand: p1 = 1 / (2 pi 5m 10k 1meg 5p) = 636.62 Hz, p2 = 5m 5p /
# (2 pi (1p 100p + 5p 101p)) = 6.5767 MHz, 1.028 and 0.973 times the roots.
test two-pole-expressions {expressions as by hand, within 3% of the roots} -body {
    set found [expressed two_pole]
    list [near [dict get $found p1]      636.62    1e-4] \
         [near [dict get $found p2]      6.5767e6  1e-4] \
         [near [dict get $found z]      -159.15e6  1e-4] \
         [near [dict get $found dc_gain] 2500      1e-9] \
         [near [dict get $found ugf]     1.5915e6  1e-4] \
         [near [dict get $found p1]      619.22    0.03] \
         [near [dict get $found p2]      6.7615e6  0.03]
} -result {1 1 1 1 1 1 1}

test two-pole-report {the command line finds the expressions in range} -body {
    lassign [calculate [case_file poles_two_pole.op] [simulate two_pole]] status output
    list $status \
        [string match "*below 1/gm2 200 ohm: zero in the right half plane*" $output] \
        [string match "*z *MHz, in the right half plane*" $output] \
        [string match "*p1 *636.6 Hz *619.2 Hz *0.97*" $output] \
        [string match "*expressions are in range*" $output]
} -result {0 1 1 1 1}

# ---------------------------------------------------------------------------
# The same loop with its loads swapped
# ---------------------------------------------------------------------------

# In poles_swapped.sp the large capacitance sits at node 1 and the elements
# come in the other order. The transfer function is symmetric in the pairs
# (R1, C1) and (R2, C2), so the roots stay 619.22 Hz and 6.7615 MHz.
test swapped-fit {p1 still below p2, at the same frequencies} -body {
    set fit [fitted swapped]
    list [expr {abs([dict get $fit p1]) < abs([dict get $fit p2])}] \
        [near [dict get $fit p1] 619.22   0.01] \
        [near [dict get $fit p2] 6.7615e6 0.01] \
        [near [dict get $fit p1] [dict get [fitted two_pole] p1] 1e-4] \
        [near [dict get $fit p2] [dict get [fitted two_pole] p2] 1e-4]
} -result {1 1 1 1 1}

test swapped-expressions {the expressions do not change} -body {
    set swapped [expressed swapped]
    set plain   [expressed two_pole]
    set same {}
    foreach name {dc_gain p1 p2 z ugf} {
        lappend same [near [dict get $swapped $name] [dict get $plain $name] 1e-12]
    }
    set same
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------
# Zero in either half plane
# ---------------------------------------------------------------------------

# poles_lhp.sp: gm2 = 0.5 mS, so 1/gm2 = 2 kOhm, and Rz = 3 kOhm puts the
# zero at 1 / (2 pi 5p 1k) = +31.831 MHz, left half plane. Roots of its
# cubic: 620.47 Hz, 8.1283 MHz and 5.329 GHz, the last above the band.
# poles_rhp.sp takes Rz = 1 kOhm: the zero at -31.831 MHz, right half
# plane, and roots 620.50 Hz, 8.1360 MHz and 15.971 GHz. The fit is held to
# 2% for the third pole's sake.
test lhp-expression {Rz above 1/gm2 gives a positive z} -body {
    near [dict get [expressed lhp] z] 31.831e6 1e-4
} -result 1

test rhp-expression {Rz below 1/gm2 gives a negative z} -body {
    near [dict get [expressed rhp] z] -31.831e6 1e-4
} -result 1

test lhp-fit {fitted zero in the left half plane} -body {
    set fit [fitted lhp]
    list [near [dict get $fit z]  31.831e6 0.02] \
         [near [dict get $fit p1] 620.47   0.02] \
         [near [dict get $fit p2] 8.1283e6 0.02]
} -result {1 1 1}

test rhp-fit {fitted zero in the right half plane} -body {
    set fit [fitted rhp]
    list [near [dict get $fit z] -31.831e6 0.02] \
         [near [dict get $fit p1] 620.50   0.02] \
         [near [dict get $fit p2] 8.1360e6 0.02]
} -result {1 1 1}

test lhp-report {the command line names the left half plane twice} -body {
    lassign [calculate [case_file poles_lhp.op] [simulate lhp]] status output
    list $status \
        [string match "*above 1/gm2 2000 ohm: zero in the left half plane*" $output] \
        [string match "*z *MHz, in the left half plane*" $output] \
        [string match "*right half plane*" $output] \
        [string match "*z *31.83 MHz LHP *MHz LHP *1.0*" $output]
} -result {0 1 1 0 1}

test rhp-report {the command line names the right half plane twice} -body {
    lassign [calculate [case_file poles_rhp.op] [simulate rhp]] status output
    list $status \
        [string match "*below 1/gm2 2000 ohm: zero in the right half plane*" $output] \
        [string match "*z *MHz, in the right half plane*" $output] \
        [string match "*left half plane*" $output] \
        [string match "*z *-31.83 MHz RHP *MHz RHP *0.99*" $output]
} -result {0 1 1 0 1}

# ---------------------------------------------------------------------------
# Near doublet and separation
# ---------------------------------------------------------------------------

# poles_doublet.sp: p2 = 4.9606 MHz and z = 5.8946 MHz by the expressions,
# a factor 1.19 apart; roots of the cubic 619.00 Hz, 5.0760 MHz, 2.1673 GHz.
test doublet-report {the command line declares the expressions out of range} -body {
    lassign [calculate [case_file poles_doublet.op] [simulate doublet]] status output
    list $status \
        [string match "*expressions are out of range*" $output] \
        [string match "*expressions: p2 and |z| are a near doublet, a factor 1.19 apart*" $output] \
        [string match "*p2 *4.961 MHz *MHz *not judged*" $output] \
        [string match "*in range.*" $output] \
        [regexp {\n  (dc gain|p1|p2|z|ugf) [^\n]*[0-9]\.[0-9]{4}\n} $output]
} -result {0 1 1 1 0 0}

test doublet-fit {p1 of the fit still holds} -body {
    set fit [fitted doublet]
    list [near [dict get $fit p1] 619.00 0.01] [expr {[dict get $fit z] > 0}]
} -result {1 1}

# p2 only 5 times above p1
test separation {p1 close to p2 is out of range} -body {
    poles::range_faults {p1 1e6 p2 5e6 z -1e9 complex 0} fit
} -result {{fit: p1 is 5 times below p2, not 10}}

test separated {p1 far below p2 and z far from p2 are in range} -body {
    poles::range_faults [expressed two_pole] expressions
} -result {}

# ---------------------------------------------------------------------------
# Poles outside the two-pole picture
# ---------------------------------------------------------------------------

# poles_third_pole.op: p3 = 1 / (2 pi 20 kOhm 2 pF) = 3.979 MHz, a third of it
# 1.326 MHz, below p2 = 49.74 MHz and z = 1.608 MHz.
test third-pole {an Rz C1 pole below p2 puts the expressions out of range} -body {
    lassign [calculate [case_file poles_third_pole.op]] status output
    list $status \
        [string match "*p3 *3.979 MHz*" $output] \
        [string match "*expressions are out of range*" $output] \
        [string match "*expressions: p2 49.74 MHz lies above a third of the Rz C1 pole, 1.326 MHz*" $output] \
        [string match "*expressions: |z| 1.608 MHz lies above a third of the Rz C1 pole*" $output] \
        [string match "*in range.*" $output]
} -result {0 1 1 1 1 0}

# poles_boost.op: the two-pole network with a boost corner at 1 MHz, below
# p2 = 6.577 MHz. With no boost the same network is in range.
test boost-corner {a boost corner below p2 puts the expressions out of range} -body {
    lassign [calculate [case_file poles_boost.op]] status output
    list $status \
        [string match "*expressions: p2 6.577 MHz lies above the boost's corner, 1 MHz*" $output] \
        [llength [poles::range_faults [expressed two_pole] expressions \
            [poles::ceilings [poles::read_op [case_file poles_two_pole.op]]]]]
} -result {0 1 0}

test negative-boost {a negative boost corner fails} -body {
    set path [file join $runs negative_boost.op]
    fileutil::writeFile $path [string map {"fboost 0" "fboost -1e6"} \
        [fileutil::cat [case_file poles_two_pole.op]]]
    join [calculate $path]
} -match glob -result {1 *negative_boost.op: fboost is negative: -1e6}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test missing-name {an OP file without Cc fails} -body {
    join [calculate [case_file poles_no_cc.op]]
} -match glob -result {1 *poles_no_cc.op: missing Cc}

test not-number {a word for R1 fails} -body {
    join [calculate [case_file poles_not_number.op]]
} -match glob -result {1 *poles_not_number.op: R1 is not a number: abc}

test not-positive {C2 = 0 fails} -body {
    join [calculate [case_file poles_zero_c2.op]]
} -match glob -result {1 *poles_zero_c2.op: C2 is not positive: 0}

test missing-op {a missing OP file fails} -body {
    join [calculate [file join $runs absent.op]]
} -match glob -result {1 *absent.op: no such OP file}

test missing-ac {a missing AC file fails} -body {
    join [calculate [case_file poles_two_pole.op] [file join $runs absent.txt]]
} -match glob -result {1 *absent.txt: no such AC file}

test no-data {an AC file with its header only fails} -body {
    join [calculate [case_file poles_two_pole.op] [case_file poles_no_data.txt]]
} -match glob -result {1 *poles_no_data.txt: no data}

test garbled {a short line in an AC file fails} -body {
    join [calculate [case_file poles_two_pole.op] [case_file poles_garbled.txt]]
} -match glob -result {1 *poles_garbled.txt line 7: cannot parse as frequency, real and imaginary part: *}

test no-arguments {no OP file fails} -body {
    join [calculate]
} -match glob -result {1 usage: *}

# The same eight points of poles_two_pole.sp at one point a decade
test vecnames {the header of wr_vecnames is passed over} -body {
    set data [poles::read_ac [case_file poles_vecnames.txt]]
    list [llength $data] [lindex $data 3]
} -result {8 {10000.0 9.31131714 -154.22712}}

test complex-scale {an imaginary frequency column is passed over} -body {
    expr {[poles::read_ac [case_file poles_complex_scale.txt]]
          eq [poles::read_ac [case_file poles_vecnames.txt]]}
} -result 1

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set passes   $::tcltest::numTests(Passed)
set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0 || $passes == 0}]

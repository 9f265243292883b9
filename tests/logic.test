# ---------------------------------------------------------------------------
# logic.test  Known-answer tests of the logic bench
# ---------------------------------------------------------------------------
# The bench runs on the fitted cards of tests/cases/logic_cards.lib, so
# that no fit is made here, with the kit's tt models.

package require Tcl 8.6
package require tcltest
package require fileutil
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches logic.tcl]
set cases   [file join $root tests cases]
set params  [file join $cases logic_cards.lib]
set scratch [fileutil::maketempdir -prefix logic]

set header [file join $scratch header.spice]
fileutil::writeFile $header [join [list \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".temp 27" \
    ".param vdd=1.8"] \n]\n

# The bench on one RTL, in a folder of its own, from the project's root.
# Returns the exit status, the figures and the output.
proc run_logic {name args} {
    global bench scratch header root env
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR [file join $scratch $name] SIGNOFF_HEADER $header SIGNOFF_VDD 1.8]
    set here [pwd]
    cd $root
    try {
        set failed [catch {exec [info nameofexecutable] $bench {*}$args 2>@1} output]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(checks|failures) = (\d+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    list $failed $figures $output
}

test register {the register passes all 1833 checks} -body {
    lassign [run_logic register [file join $root rtl yelcap_ctrl.sv] $params] failed figures
    list $failed $figures
} -result {0 {checks 1833 failures 0}}

test sdo-rising {SDO moving on the rising edge is caught on the skewed chain (R28)} -body {
    lassign [run_logic sdo_rising [file join $cases logic_sdo_rising.sv] $params] failed figures output
    list $failed [expr {[dict get $figures failures] > 0}] \
        [regexp {miss: SDO2 at \d+ ns} $output] \
        [regexp {miss: chain, second register} $output]
} -result {0 1 1 1}

test shift-reset-zero {a shift register reset apart from the shadow fails the latch after reset (R27)} -body {
    lassign [run_logic shift_reset_zero [file join $cases logic_shift_reset_zero.sv] $params] failed figures output
    list $failed [expr {[dict get $figures failures] > 0}] \
        [regexp {miss: latch with no shift after reset: register 1 pin trim4} $output] \
        [regexp {miss: latch with no shift after reset: output} $output]
} -result {0 1 1 1}

# The brownout finds words 54 and 11 in the chain, three and four bits off
# the reset word 32
test por-ignored {a register whose POR_N does nothing keeps its word through the brownout} -body {
    lassign [run_logic por_ignored [file join $cases logic_por_ignored.sv] $params] failed figures output
    list $failed [expr {[dict get $figures failures] > 0}] \
        [regexp -all {miss: in power-on reset: register 1 pin} $output] \
        [regexp -all {miss: in power-on reset: register 2 pin} $output] \
        [regexp {miss: SDO2 at \d+ ns is 0.000 V, the reference has 1} $output] \
        [regexp {miss: after the power-on reset: output} $output]
} -result {0 1 3 4 1 1}

test garbled {RTL cut off mid-module fails} -body {
    lassign [run_logic garbled [file join $cases logic_garbled.sv] $params] failed figures output
    list $failed $figures [string match "*iverilog failed*" $output]
} -result {1 {} 1}

test missing-rtl {a missing RTL fails} -body {
    lassign [run_logic missing [file join $cases no_such_register.sv] $params] failed figures output
    list $failed $figures [string match "*no RTL*" $output]
} -result {1 {} 1}

test missing-params {missing fitted cards fail} -body {
    lassign [run_logic no_params [file join $root rtl yelcap_ctrl.sv] [file join $cases no_such_params.spice]] failed figures output
    list $failed $figures [string match "*no fitted cards*" $output]
} -result {1 {} 1}

test no-netlist {with no cards given, the fit needs the run's cell netlist} -body {
    lassign [run_logic no_netlist [file join $root rtl yelcap_ctrl.sv]] failed figures output
    list $failed $figures [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 {} 1}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set passes   $::tcltest::numTests(Passed)
set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0 || $passes == 0}]

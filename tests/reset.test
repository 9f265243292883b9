# ---------------------------------------------------------------------------
# reset.test  Known-answer tests of the reset test
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest
package require fileutil
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches reset.tcl]
set cases   [file join $root tests cases]
set scratch [fileutil::maketempdir -prefix reset]

# The reset test on a netlist, in a folder of its own. Returns the exit
# status, the figures and the output.
proc run_reset {name netlist} {
    global bench scratch
    set failed [catch {exec [info nameofexecutable] $bench $netlist [file join $scratch $name] 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    list $failed $figures $output
}

test gates {a netlist with every flop reset passes its 140 checks} -body {
    lassign [run_reset gates [file join $cases reset_gates.v]] failed figures
    list $failed $figures
} -result {0 {checks 140 unknown_outputs 0 wrong_outputs 0}}

# RANGE's flop is unknown through the power-on reset and its release, then
# keeps the loaded 1 through the brownout and, since SCK going unknown with
# D equal to Q leaves it at 1, through the host reset.
test unreset-flop {RANGE's flop left without reset is unknown at power-up and wrong in both resets} -body {
    lassign [run_reset unreset [file join $cases reset_unreset_flop.v]] failed figures output
    list $failed [dict get $figures unknown_outputs] [dict get $figures wrong_outputs] \
        [regexp -all {note: unknown: output 0 is x[^\n]* power-on reset} $output] \
        [regexp -all {note: wrong: output 0 is 1, expected 0, [^\n]*(power-on reset of a loaded word|host reset)} $output]
} -result {0 6 8 6 8}

test por-ignored {RANGE's flop on RST_N alone is unknown at power-up and wrong after a brownout} -body {
    lassign [run_reset por_ignored [file join $cases reset_por_ignored.v]] failed figures output
    list $failed [dict get $figures unknown_outputs] [dict get $figures wrong_outputs] \
        [regexp -all {note: unknown: output 0 is x[^\n]* power-on reset} $output] \
        [regexp -all {note: wrong: output 0 is 1, expected 0, [^\n]*power-on reset of a loaded word} $output]
} -result {0 6 2 6 2}

test no-por-pin {a netlist without POR_N fails} -body {
    set netlist [file join $scratch no_por_pin.v]
    fileutil::writeFile $netlist [string map {", POR_N" "" " input POR_N;\n" "" ".B(POR_N)" ".B(RST_N)"} \
        [fileutil::cat [file join $cases reset_gates.v]]]
    lassign [run_reset no_por_pin $netlist] failed figures output
    list $failed $figures [string match "*iverilog failed*" $output] \
        [regexp {POR_N} [fileutil::cat [file join $scratch no_por_pin compile.log]]]
} -result {1 {} 1 1}

test missing {a missing netlist fails} -body {
    lassign [run_reset missing [file join $cases no_such_netlist.v]] failed figures output
    list $failed $figures [string match "*no netlist*" $output]
} -result {1 {} 1}

test garbled {a netlist cut off mid-instance fails} -body {
    lassign [run_reset garbled [file join $cases reset_garbled.v]] failed figures output
    list $failed $figures [string match "*iverilog failed*" $output]
} -result {1 {} 1}

test not-gates {the RTL in place of a gate-level netlist fails} -body {
    lassign [run_reset rtl [file join $root rtl yelcap_ctrl.sv]] failed figures output
    list $failed $figures [string match "*instantiates no kit cell*" $output]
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

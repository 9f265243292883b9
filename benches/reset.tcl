# ---------------------------------------------------------------------------
# reset.tcl  Reset test of the register's gate-level netlist in Icarus
# ---------------------------------------------------------------------------
# tclsh benches/reset.tcl NETLIST [DIR]
#
# Simulates benches/reset_tb.sv on NETLIST, the stock flow's gate-level
# netlist, over the kit's cell models (FUNCTIONAL, UNIT_DELAY #1), in DIR
# or $SIGNOFF_DIR. Prints the checks made and the unknown and wrong output
# readings; exits non-zero when the test cannot run.

package require Tcl 8.6
package require fileutil

proc fail {message} {
    puts stderr "reset.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh benches/reset.tcl NETLIST \[DIR\]"
}
set netlist [file normalize [lindex $argv 0]]
if {[llength $argv] == 2} {
    set dir [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    fail "no folder to work in: give DIR or set SIGNOFF_DIR"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {![file readable $netlist]} {
    fail "no netlist $netlist; run make flow"
}
# The test is of the gate-level netlist: one with no kit cell is not it
if {![regexp {\msky130_fd_sc_hd__\w+\s+\S+\s*\(} [fileutil::cat $netlist]]} {
    fail "$netlist instantiates no kit cell"
}

set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set bench  [file join [file dirname [file normalize [info script]]] reset_tb.sv]
file mkdir $dir
set vvp [file join $dir reset.vvp]
set log [file join $dir reset.log]

if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp -s reset_tb \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
        $netlist $bench >& [file join $dir compile.log]}]} {
    fail "iverilog failed, see [file join $dir compile.log]"
}
if {[catch {exec vvp -n $vvp >& $log}]} {
    fail "vvp failed, see $log"
}

set text [fileutil::cat $log]
if {![regexp -line {^reset test finished$} $text]} {
    fail "the test did not finish, see $log"
}
foreach key {checks unknown_outputs wrong_outputs} {
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "no $key in $log"
    }
    set figure($key) $value
}
if {$figure(checks) == 0} {
    fail "no output was checked"
}
foreach line [split $text \n] {
    if {[regexp {^(unknown|wrong): } $line]} {
        puts "note: $line"
    }
}
foreach key {checks unknown_outputs wrong_outputs} {
    puts "$key = $figure($key)"
}

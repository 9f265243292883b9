# ---------------------------------------------------------------------------
# flow.tcl  yelcap_ctrl through the kit's stock OpenROAD flow
# ---------------------------------------------------------------------------
# tclsh flow/flow.tcl OUT [REFERENCE]
#
# Runs $FLOW_HOME's flow (sky130hd) on the register with flow/config.mk and
# flow/yelcap_ctrl.sdc, its logs, reports and results under OUT, then
# OpenSTA at the slow and fast Liberty alone with a 5% derate. It writes
# OUT/yelcap_ctrl.gds, the routed layout, OUT/yelcap_ctrl.v, the routed
# gate-level netlist for the reset test, and OUT/yelcap_ctrl.spice, the
# routed netlist (OpenROAD's write_cdl over the kit's CDL masters) with
# its escaped names made plain for ngspice. It prints the figures; with
# REFERENCE, an earlier OUT, it also prints whether the routed netlist and
# layout equal that run's.

package require Tcl 8.6
package require fileutil

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh flow/flow.tcl OUT \[REFERENCE\]"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file normalize [lindex $argv 0]]
set reference [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
set design  yelcap_ctrl
set results [file join $out results sky130hd $design base]
set reports [file join $out reports sky130hd $design base]
set logs    [file join $out logs sky130hd $design base]
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]

# ---------------------------------------------------------------------------
# The stock flow, to the routed layout and its CDL
# ---------------------------------------------------------------------------

file delete -force $out
file mkdir $out
# The stock flow runs its steps in order: a parallel make from an outer
# make -j, through MAKEFLAGS, asks for a step's result before its rule runs.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
# The layout is streamed with the kit's own cell GDS: the stock platform's
# copy differs from it in six cells, among them the clkdlybuf4s15_1 that
# the flow takes for its port buffers, whose poly contacts fail licon.8a.
# A variable on make's command line overrides the platform's assignment.
set cell_gds [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
if {![file exists $cell_gds]} {
    fail "the kit's cell GDS $cell_gds is missing"
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$out YELCAP_ROOT=$root GDS_FILES=$cell_gds]
if {[catch {exec {*}$make finish [file join $results 6_final.cdl] >& [file join $out flow.log]}]} {
    fail "the flow failed, see [file join $out flow.log]"
}
foreach name {6_final.gds 6_final.cdl 6_final.v 6_final.spef 6_final.sdc} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# Detailed routing leaves a DRC report that is empty when clean; the flow
# exits 0 either way, so the violations are counted from it.
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no routing report $drc_report"
}
set routing [regexp -all -line {^violation type:} [fileutil::cat $drc_report]]
if {$routing == 0 && [string trim [fileutil::cat $drc_report]] ne ""} {
    fail "$drc_report holds no violation line but is not empty"
}

# The antenna check after detailed routing
set route_log [fileutil::cat [file join $logs 5_2_route.log]]
set antenna_net  [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $route_log]
set antenna_pin  [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations} $route_log]
if {$antenna_net eq "" || $antenna_pin eq ""} {
    fail "the routing log holds no antenna check"
}
set antenna [expr {[lindex $antenna_net end] + [lindex $antenna_pin end]}]

# ---------------------------------------------------------------------------
# OpenSTA at each corner alone, with the routed parasitics and 5% derate
# ---------------------------------------------------------------------------

foreach {corner lib} $corners {
    set script [file join $out sta_$corner.tcl]
    fileutil::writeFile $script "read_liberty [file join $liberty $lib]
read_verilog [file join $results 6_final.v]
link_design $design
read_spef [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts \"setup_slack = \[format %.4f \[worst_slack -max\]\]\"
puts \"hold_slack = \[format %.4f \[worst_slack -min\]\]\"
foreach {name from to} {sdi_setup SDI {} sdi_hold SDI {} le_setup LE {} le_hold LE {} sdo_setup {} SDO sdo_hold {} SDO} {
    set delay \[expr {\[string match *setup \$name\] ? \"max\" : \"min\"}\]
    set ends {}
    if {\$from ne {}} { lappend ends -from \[get_ports \$from\] }
    if {\$to ne {}} { lappend ends -to \[get_ports \$to\] }
    set path \[lindex \[find_timing_paths {*}\$ends -path_delay \$delay\] 0\]
    puts \"\${name}_slack = \[format %.4f \[get_property \$path slack\]\]\"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts \"slew_violations = \[sta::max_slew_violation_count\]\"
puts \"capacitance_violations = \[sta::max_capacitance_violation_count\]\"
exit
"
    set log [file join $out sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash $script >& $log}]} {
        fail "OpenSTA failed at $corner, see $log"
    }
    set text [fileutil::cat $log]
    foreach key {setup_slack hold_slack slew_violations capacitance_violations
                 sdi_setup_slack sdi_hold_slack le_setup_slack le_hold_slack sdo_setup_slack sdo_hold_slack} {
        if {![regexp -line "^$key = (\[-+0-9.eE\]+)\\s*\$" $text -> value]} {
            fail "OpenSTA printed no $key at $corner, see $log"
        }
        set sta($corner,$key) $value
    }
}

# ---------------------------------------------------------------------------
# Routed layout and netlist for the sign-off
# ---------------------------------------------------------------------------

file copy -force [file join $results 6_final.gds] [file join $out $design.gds]
file copy -force [file join $results 6_final.def] [file join $out $design.def]
file copy -force [file join $results 6_final.v] [file join $out $design.v]

# Escaped names (shift\[5\], ...$_DFF_NN1_) made plain; the ports keep
# their names, TRIM[0] to TRIM[4], VDD and VSS, as labelled in the layout,
# since only escaped brackets and instance names hold a \ or a $.
set cdl [fileutil::cat [file join $results 6_final.cdl]]
set spice [string map {\\[ _ \\] _ $ _} $cdl]
regsub {^\* CDL Netlist generated by OpenROAD\n} $spice \
    "* yelcap_ctrl.spice  Generated by flow/flow.tcl from the stock flow's routed\n* netlist (6_final.cdl, OpenROAD's write_cdl); do not edit.\n" spice
fileutil::writeFile [file join $out $design.spice] $spice

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "violations = [expr {$routing + $antenna}]"
foreach {corner lib} $corners {
    puts "setup_${corner}_ns = $sta($corner,setup_slack)"
    puts "hold_${corner}_ns = $sta($corner,hold_slack)"
    puts "slack_${corner}_ns = [expr {min($sta($corner,setup_slack), $sta($corner,hold_slack))}]"
    puts "electrical_${corner} = [expr {$sta($corner,slew_violations) + $sta($corner,capacitance_violations)}]"
}
# The pins' own slacks under the SDC's input and output delays, for the
# datasheet's timing table
foreach {corner lib} $corners {
    foreach key {sdi_setup sdi_hold le_setup le_hold sdo_setup sdo_hold} {
        puts "${key}_${corner}_ns = $sta($corner,${key}_slack)"
    }
}
set cells [regexp -all -line {^X} $cdl]
puts "cells = $cells"

if {$reference ne ""} {
    set same 1
    # The GDS carries the time that it was written, so the layout is
    # compared as the routed DEF.
    foreach name [list $design.spice $design.def] {
        set mine [file join $out $name]
        set theirs [file join $reference $name]
        if {![file exists $theirs]} {
            fail "no $theirs to compare with"
        }
        if {[fileutil::cat -translation binary $mine] ne [fileutil::cat -translation binary $theirs]} {
            puts "note: $name differs from $theirs"
            set same 0
        }
    }
    puts "netlist_same = $same"
}

# ---------------------------------------------------------------------------
# trim.test  Known-answer tests of the trim bench
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest
package require fileutil
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cells   [file join $root tests cases trim_cells.lib]
set bench   [file join $root benches trim.tcl]
set scratch [fileutil::maketempdir -prefix trim]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The bench at 1.62 V and 85 C on the stand-in cells, with the stand-in's
# offset and temperature coefficient. Returns the exit status and output.
proc run_bench {name offset tempco {settings {}}} {
    global root cells bench scratch env
    set dir [file join $scratch $name]
    file mkdir $dir
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set header [file join $dir header.spice]
    fileutil::writeFile $header [join [list \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 85" \
        ".param offset=$offset tempco=$tempco"] \n]\n

    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $dir SIGNOFF_HEADER $header SIGNOFF_NETLIST $cells \
        SIGNOFF_TEMP 85 SIGNOFF_VDD 1.62]
    array set env $settings
    set here [pwd]
    cd $root
    try {
        set failed [catch {exec [info nameofexecutable] $bench 2>@1} output]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    return [list $failed $output]
}

proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# The stand-in's output at the pin, at a load, with the bench's 0.5 Ohm
# strap inside the loop
proc output {code supply temp load offset tempco} {
    set step [expr {0.0019 * ($code - 16) - ($code >= 8 ? 0.001 : 0)
                    + ($code >= 24 ? 0.0015 : 0) + 0.001}]
    set target [expr {1.2 * (1 + $offset + $step + 0.01 * ($supply - 1.8)
                             + $tempco * ($temp - 27))}]
    expr {(1.2 + 600.0 - 120.5 * $load) * $target / ($target + 600.0)}
}

# Best code at test: the nearest to 1.2 V at 27 C, 1.8 V and 1 mA
proc best_code {offset tempco} {
    set best 0
    for {set code 0} {$code < 32} {incr code} {
        if {abs([output $code 1.8 27 1e-3 $offset $tempco] - 1.2)
            < abs([output $best 1.8 27 1e-3 $offset $tempco] - 1.2)} {
            set best $code
        }
    }
    return $best
}

# Least and largest step at the corner, 1 mA
proc steps {offset tempco} {
    set all {}
    for {set code 0} {$code < 31} {incr code} {
        lappend all [expr {([output [expr {$code + 1}] 1.62 85 1e-3 $offset $tempco]
                            - [output $code 1.62 85 1e-3 $offset $tempco]) / 1.2 * 100}]
    }
    list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# offset -1.1%: at 27 C and 1.8 V code 16 reads 1.18659 V and the step is
# about 2.28 mV, so the trim takes code 22 (1.20024 V at 1 mA). At 85 C with
# +1e-4 /C and 1.62 V the output is 0.4% higher than at test; the error is
# worst at 100 uA (0.437%), against 0.238% at 10 mA.
set high [run_bench high -0.011 1e-4]
set high_values [figures [lindex $high 1]]

test high-runs {the bench runs and prints every figure} -body {
    list [lindex $high 0] [lsort [dict keys $high_values]]
} -result {0 {code16_error_pct high_trimmed_error_pct range_down_pct range_pct range_up_pct step_max_pct step_min_pct target_v test_error_pct trim_code trimmed_error_pct}}

test high-range {range each way at the corner, 1 mA} -body {
    set at16 [output 16 1.62 85 1e-3 -0.011 1e-4]
    set down [expr {([output 16 1.62 85 1e-3 -0.011 1e-4] - [output 0 1.62 85 1e-3 -0.011 1e-4]) / $at16 * 100}]
    set up   [expr {([output 31 1.62 85 1e-3 -0.011 1e-4] - $at16) / $at16 * 100}]
    list [near [dict get $high_values range_down_pct] $down 1e-3] \
        [near [dict get $high_values range_up_pct] $up 1e-3] \
        [near [dict get $high_values range_pct] [expr {min($down, $up)}] 1e-3]
} -result {1 1 1}

test high-steps {the uneven steps, near 0.09% and 0.34%, are the least and the most} -body {
    lassign [steps -0.011 1e-4] least most
    list [near [dict get $high_values step_min_pct] $least 2e-3] \
        [near [dict get $high_values step_max_pct] $most 2e-3] \
        [near $least 0.09 0.01] [near $most 0.34 0.01]
} -result {1 1 1 1}

test high-code {the trim picks the nearest code at test} -body {
    list [dict get $high_values trim_code] [best_code -0.011 1e-4]
} -result {22 22}

test high-trimmed {trimmed error, worst at 100 uA} -body {
    set worst [expr {abs([output 22 1.62 85 100e-6 -0.011 1e-4] - 1.2) / 1.2 * 100}]
    set other [expr {abs([output 22 1.62 85 10e-3 -0.011 1e-4] - 1.2) / 1.2 * 100}]
    list [expr {$worst > $other}] [near [dict get $high_values trimmed_error_pct] $worst 2e-3]
} -result {1 1}

# The same trim in the high range: worst at 200 uA (0.435%), against
# 0.036% at 20 mA
test high-range-trimmed {high range trimmed error, worst at 200 uA} -body {
    set worst [expr {abs([output 22 1.62 85 200e-6 -0.011 1e-4] - 1.2) / 1.2 * 100}]
    set other [expr {abs([output 22 1.62 85 20e-3 -0.011 1e-4] - 1.2) / 1.2 * 100}]
    list [expr {$worst > $other}] [near [dict get $high_values high_trimmed_error_pct] $worst 2e-3]
} -result {1 1}

# offset +1.5% and -1e-4 /C: the trim takes code 8 (1.19952 V at test), the
# output at the corner is low, and the error is worst at 10 mA (0.977%,
# against 0.780% at 100 uA).
set low [run_bench low 0.015 -1e-4]
set low_values [figures [lindex $low 1]]

test low-code {the trim picks the nearest code at test} -body {
    list [lindex $low 0] [dict get $low_values trim_code] [best_code 0.015 -1e-4]
} -result {0 8 8}

test low-trimmed {trimmed error, worst at 10 mA} -body {
    set worst [expr {abs([output 8 1.62 85 10e-3 0.015 -1e-4] - 1.2) / 1.2 * 100}]
    set other [expr {abs([output 8 1.62 85 100e-6 0.015 -1e-4] - 1.2) / 1.2 * 100}]
    list [expr {$worst > $other}] [near [dict get $low_values trimmed_error_pct] $worst 2e-3]
} -result {1 1}

# In the high range the error grows to 1.176% at 20 mA, against 0.782% at
# 200 uA
test low-range-trimmed {high range trimmed error, worst at 20 mA} -body {
    set worst [expr {abs([output 8 1.62 85 20e-3 0.015 -1e-4] - 1.2) / 1.2 * 100}]
    set other [expr {abs([output 8 1.62 85 200e-6 0.015 -1e-4] - 1.2) / 1.2 * 100}]
    list [expr {$worst > $other}] [near [dict get $low_values high_trimmed_error_pct] $worst 2e-3]
} -result {1 1}

# A mismatch sample skips the sweep of every code and the high range, and
# trims as a nominal run does
set sample [run_bench sample -0.011 1e-4 {SIGNOFF_SEED 7}]
set sample_values [figures [lindex $sample 1]]

test sample-runs {a sample prints the trim's figures alone} -body {
    list [lindex $sample 0] [lsort [dict keys $sample_values]]
} -result {0 {target_v test_error_pct trim_code trimmed_error_pct}}

test sample-trimmed {a sample trims as a nominal run} -body {
    list [dict get $sample_values trim_code] \
        [near [dict get $sample_values trimmed_error_pct] [dict get $high_values trimmed_error_pct] 1e-3]
} -result {22 1}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

test no-temperature {a missing SIGNOFF_TEMP fails} -body {
    lassign [run_bench no_temp 0 0 {SIGNOFF_TEMP {}}] failed output
    list $failed [string match "*SIGNOFF_TEMP is not set*" $output]
} -result {1 1}

test garbled-supply {a supply that is no number fails} -body {
    lassign [run_bench garbled 0 0 {SIGNOFF_VDD 1.8V}] failed output
    list $failed [string match "*SIGNOFF_VDD is not a number: 1.8V*" $output]
} -result {1 1}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

set passes   $::tcltest::numTests(Passed)
set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passes passed, $failures failed"
exit [expr {$failures > 0 || $passes == 0}]

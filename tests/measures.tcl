# ---------------------------------------------------------------------------
# measures.tcl  Known-answer tests of the bench measurements
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require fileutil

set root      [file dirname [file dirname [file normalize [info script]]]]
set bench_dir [file join $root benches]
set case_dir  [file join $root tests cases]
set run_limit 120

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

proc parse_tolerance {text} {
    if {[regexp {^(.+)%$} $text -> percent] && [string is double -strict $percent]} {
        return [list relative [expr {$percent / 100.0}]]
    }
    if {[string is double -strict $text]} {
        return [list absolute [expr {double($text)}]]
    }
    error "tolerance $text is neither a number nor a percentage"
}

proc read_case {path} {
    set text    [fileutil::cat $path]
    set bench   ""
    set params  {}
    set expects {}
    set logs    {}

    # Lines *> bench, param, expect and log
    foreach line [split $text \n] {
        if {![regexp {^\*>\s*(\S+)(.*)$} $line -> key rest]} {
            continue
        }
        set rest  [string trim $rest]
        set words [regexp -all -inline {\S+} $rest]
        switch -- $key {
            bench {
                if {[llength $words] != 1 || $bench ne ""} {
                    error "unparsed line: $line"
                }
                set bench [lindex $words 0]
            }
            param {
                if {[llength $words] != 2} {
                    error "unparsed line: $line"
                }
                lappend params {*}$words
            }
            expect {
                lassign $words name value tolerance
                if {[llength $words] == 2 && $value eq "none"} {
                    lappend expects [list $name none {}]
                } elseif {[llength $words] == 3 && [string is double -strict $value]} {
                    lappend expects [list $name $value [parse_tolerance $tolerance]]
                } else {
                    error "unparsed line: $line"
                }
            }
            log {
                if {$rest eq ""} {
                    error "unparsed line: $line"
                }
                lappend logs $rest
            }
            default {
                error "unparsed line: $line"
            }
        }
    }

    if {$bench eq ""} {
        error "no bench named"
    }
    if {[llength $expects] == 0} {
        error "no expected figure"
    }
    return [dict create bench $bench params $params expects $expects logs $logs text $text]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc kit_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "no kit library $library"
    }
    return $library
}

proc write_deck {case run_dir} {
    global bench_dir

    set bench [file join $bench_dir [dict get $case bench].sp]
    if {![file readable $bench]} {
        error "no bench $bench"
    }
    set library [kit_library]

    # Bench text with absolute includes
    set lines [split [fileutil::cat $bench] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        }
        if {[regexp -nocase {^(\s*\.inc\S*\s+)"?([^"\s]+)"?(.*)$} $line -> head path tail]} {
            set line "$head[file normalize [file join $bench_dir $path]]$tail"
        }
        lappend body $line
    }

    # Case parameters follow the bench text, since ngspice keeps the last
    # .param of a name and the benches set their own defaults.
    set params {}
    foreach {name value} [dict get $case params] {
        lappend params ".param $name=$value"
    }

    set deck [join [list \
        [lindex $lines 0] \
        ".lib $library tt" \
        ".param vdd=1.8" \
        "" \
        [string trim [dict get $case text]] \
        "" \
        {*}$body \
        {*}$params \
        ".end"] \n]
    fileutil::writeFile [file join $run_dir deck.sp] $deck\n

    # The kit's ngspice settings, and one thread
    fileutil::writeFile [file join $run_dir .spiceinit] [join {
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
    } \n]\n
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Every deck at once, a few at a time, each leaving its log and exit status
proc run_decks {run_dirs} {
    global run_limit
    set jobs [exec nproc]
    set list [file join [file dirname [lindex $run_dirs 0]] decks.txt]
    fileutil::writeFile $list [join $run_dirs \n]\n
    set script "cd \"\$1\" && timeout $run_limit ngspice -b deck.sp > run.log 2>&1; echo \$? > status"
    if {[catch {exec xargs -P $jobs -I @ sh -c $script sh @ < $list} message]} {
        error "cannot run the decks: $message"
    }
}

proc deck_result {run_dir} {
    global run_limit
    set log [file join $run_dir run.log]
    set status_file [file join $run_dir status]
    if {![file readable $status_file]} {
        error "ngspice left no exit status"
    }
    set code [string trim [fileutil::cat $status_file]]
    switch -- $code {
        124     { error "ngspice ran over $run_limit s" }
        126     -
        127     { error "cannot run ngspice: [string trim [fileutil::cat $log]]" }
    }
    if {![string is integer -strict $code]} {
        error "unparsed exit status $code"
    }
    return [list $code [fileutil::cat $log]]
}

# Measure lines may carry their window after the value, as from= to= or at=
proc read_figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=\s*\S+)*\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

proc show {value} {
    if {[catch {format %.5g $value} text]} {
        return $value
    }
    return $text
}

proc judge {case status log} {
    set figures [read_figures $log]
    set passed  1
    set notes   {}

    # Figures against the expected values
    foreach expect [dict get $case expects] {
        lassign $expect name value tolerance
        set found [dict exists $figures $name]
        if {$found} {
            set measured [dict get $figures $name]
        }

        if {$value eq "none"} {
            if {$found} {
                set passed 0
                lappend notes "$name [show $measured], expected no figure"
            } else {
                lappend notes "$name none as expected"
            }
            continue
        }

        lassign $tolerance kind amount
        if {$kind eq "relative"} {
            set allowed [expr {abs($value) * $amount}]
            set shown   "[format %g [expr {$amount * 100}]]%"
        } else {
            set allowed $amount
            set shown   [format %g $amount]
        }
        if {!$found} {
            set passed 0
            lappend notes "$name missing, expected $value +/- $shown"
        } elseif {[catch {expr {abs($measured - $value) <= $allowed}} within] || !$within} {
            set passed 0
            lappend notes "$name [show $measured], expected $value +/- $shown"
        } else {
            lappend notes "$name [show $measured] ($value +/- $shown)"
        }
    }

    # Exit status and log texts
    if {$status != 0} {
        if {[lsearch -index 1 -not -exact [dict get $case expects] none] >= 0} {
            set passed 0
        }
        lappend notes "ngspice exit $status"
    }

    foreach text [dict get $case logs] {
        if {[string first $text $log] < 0} {
            set passed 0
            lappend notes "log lacks \"$text\""
        }
    }
    return [list $passed [join $notes ", "]]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

set paths [lsort [glob -nocomplain -directory $case_dir *.spice]]
set work  [fileutil::maketempdir -prefix yelcap-measures-]
set names [lmap path $paths {file rootname [file tail $path]}]
set width [tcl::mathfunc::max 0 {*}[lmap name $names {string length $name}]]

set passes   0
set failures 0
if {[llength $paths] == 0} {
    puts "FAIL  no cases in $case_dir"
    incr failures
}

# Decks first, then every run side by side, then the verdicts. A case that
# cannot run fails, even one that expects no figure.
set cases {}
set run_dirs {}
foreach path $paths {
    set name    [file rootname [file tail $path]]
    set run_dir [file join $work $name]
    file mkdir $run_dir
    if {[catch {
        set case [read_case $path]
        write_deck $case $run_dir
    } message]} {
        dict set cases $name [list error $message]
    } else {
        dict set cases $name [list case $case]
        lappend run_dirs $run_dir
    }
}

set start [clock milliseconds]
if {[llength $run_dirs] > 0} {
    run_decks $run_dirs
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

dict for {name entry} $cases {
    lassign $entry kind value
    if {$kind eq "error"} {
        set outcome [list 0 $value]
    } elseif {[catch {
        lassign [deck_result [file join $work $name]] status log
        judge $value $status $log
    } outcome]} {
        set outcome [list 0 $outcome]
    }
    lassign $outcome passed notes

    set verdict [expr {$passed ? "PASS" : "FAIL"}]
    puts [format "%s  %-*s  %s" $verdict $width $name $notes]
    if {$passed} {
        incr passes
    } else {
        incr failures
    }
}
puts [format "runs took %.1f s" $seconds]

if {$failures > 0} {
    puts "runs kept in $work"
} else {
    file delete -force $work
}
puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]

# ---------------------------------------------------------------------------
# decks.tcl  Running bench decks on transistors or on the model
# ---------------------------------------------------------------------------

package require fileutil

set bench_dir   [file dirname [file normalize [info script]]]
set model_cells [file join [file dirname $bench_dir] model yelcap_cells.spice]

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# A deck runs in a folder of its own under $dir, on the transistors (the
# cells of $netlist) or on the model with the fitted cards of $params.
proc simulate {name view body} {
    global dir header netlist params osdi model_cells
    set folder [file join $dir $name]
    file mkdir $folder

    set text "Yelcap [file rootname [file tail $::argv0]] bench, $name\n.include $header\n"
    switch -- $view {
        transistors { append text ".include $netlist\n" }
        model {
            append text ".include $model_cells\n.include $params\n"
            if {![regsub {\n\.control\n} $body "\n.control\npre_osdi $osdi\n" body]} {
                fail "$name: no .control section to load the model in"
            }
        }
        default { fail "unknown view $view" }
    }
    append text $body "\n.end\n"
    fileutil::writeFile [file join $folder deck.sp] $text

    set log [file join $folder deck.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp > deck.log 2>&1"
    } message]
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    set output [fileutil::cat $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|\merror:} $line]} {
            fail "$name: $line (see $log)"
        }
    }

    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc need {values name deck} {
    if {![dict exists $values $name]} {
        fail "$deck printed no $name"
    }
    return [dict get $values $name]
}

# A bench deck of the project, with its includes made absolute and its
# parameters set
proc bench_body {bench {params {}}} {
    global bench_dir
    set lines [lrange [split [fileutil::cat [file join $bench_dir $bench.sp]] \n] 1 end]
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file normalize [file join $bench_dir $path]]"
        }
        foreach {param value} $params {
            if {[regexp "^\\.param\\s+$param\\s*=" $line]} {
                set line ".param $param=$value"
            }
        }
        if {$line eq ".end"} {
            continue
        }
        lappend body $line
    }
    return [join $body \n]
}

# A deck's text with one source or line changed, which must be there
proc replace_once {body old new} {
    if {[string first $old $body] < 0} {
        fail "the deck text has no '$old' to replace"
    }
    string map [list $old $new] $body
}

# Complex columns written by wrdata: frequency, then real and imaginary
# parts of each vector
proc read_ac {path} {
    if {![file exists $path]} {
        fail "$path was not written"
    }
    set rows {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path: unparsed value $word"
            }
        }
        set row {}
        for {set k 0} {$k < [llength $words]} {incr k 3} {
            if {$k == 0} {
                lappend row [lindex $words 0]
            }
            lappend row [lindex $words [expr {$k + 1}]] [lindex $words [expr {$k + 2}]]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

proc read_real {path} {
    if {![file exists $path]} {
        fail "$path was not written"
    }
    set rows {}
    foreach line [split [fileutil::cat $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set row [list [lindex $words 0]]
        foreach {x y} $words { lappend row $y }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

# Row nearest a frequency
proc at_frequency {rows frequency} {
    set best {}
    set distance Inf
    foreach row $rows {
        set d [expr {abs(log([lindex $row 0] / double($frequency)))}]
        if {$d < $distance} {
            set distance $d
            set best $row
        }
    }
    return $best
}

proc positive {value name} {
    if {![string is double -strict $value] || $value <= 0 || $value != $value} {
        fail "fit of $name gave $value"
    }
    return $value
}

# gm1 of the EA from its output current against VFB (rows of read_ac): the
# value at 1 kHz, and the folding pole as the single pole with the same
# phase lag, taken where the lag is between 5 and 60 degrees
proc fit_transconductance {rows} {
    set pi 3.141592653589793
    set gm1 [positive [lindex [at_frequency $rows 1e3] 1] gm1]
    set estimates {}
    foreach row $rows {
        lassign $row frequency re im
        set lag [expr {-atan2($im, $re)}]
        if {$lag > 5 * $pi / 180 && $lag < 60 * $pi / 180} {
            lappend estimates [expr {$frequency / tan($lag)}]
        }
    }
    if {[llength $estimates] == 0} {
        fail "the EA transconductance shows no phase lag to fit the folding pole"
    }
    list $gm1 [positive [median $estimates] ffold]
}

proc median {list} {
    set sorted [lsort -real $list]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of nothing"
    }
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}
}


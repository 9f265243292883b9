# ---------------------------------------------------------------------------
# characteristics.tcl  Datasheet table from a sign-off run's values
# ---------------------------------------------------------------------------

# tclsh doc/characteristics.tcl VALUES_CSV RUN OUTPUT
# RUN is the sentence that names the run; it goes above the table.

package require Tcl 8.6
package require fileutil
package require csv

proc fail {message} {
    puts stderr "characteristics: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh doc/characteristics.tcl VALUES_CSV RUN OUTPUT"
}
lassign $argv values_path run output_path
set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------------------
# Rows of the configuration
# ---------------------------------------------------------------------------

proc read_specs {path} {
    set specs {}
    set current {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            if {[dict size $current]} {
                lappend specs $current
            }
            set current [expr {$table eq "spec" ? [dict create] : {}}]
            set in_spec [expr {$table eq "spec"}]
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            set in_spec 0
        }
        if {[info exists in_spec] && $in_spec
            && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    if {[dict size $current]} {
        lappend specs $current
    }
    return $specs
}

set specs {}
foreach file {signoff/yelcap.limits.toml signoff/yelcap.toml} {
    lappend specs {*}[read_specs [file join $root $file]]
}
if {[llength $specs] == 0} {
    fail "no rows read from the configuration"
}

# ---------------------------------------------------------------------------
# Values, grouped by row and condition
# ---------------------------------------------------------------------------

if {![file exists $values_path]} {
    fail "$values_path is missing"
}
set lines [split [string trim [fileutil::cat $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path: unexpected header [lindex $lines 0]"
}
set groups [dict create]
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value unit netlist
    if {![string is double -strict $value]} {
        fail "$values_path: unparsed value in $line"
    }
    set corner [lindex $where 0]
    set condition [string trim [regsub {\s*sample \d+$} [lrange $where 1 end] ""]]
    set sampled [regexp {sample \d+$} $where]
    dict lappend groups [list $row $condition] [list $corner $value $sampled]
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

proc number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.4g $value
}

set table {}
foreach spec $specs {
    set name [dict get $spec name]
    set limit {}
    if {[dict exists $spec min]} { lappend limit ">= [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend limit "<= [dict get $spec max]" }
    set about [dict get $spec about]
    if {[dict exists $spec stretch] && ![string match "*(stretch)*" $about]} {
        append about " (stretch)"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set found 0
    dict for {key entries} $groups {
        lassign $key row condition
        if {$row ne $name} {
            continue
        }
        set found 1
        set all {}
        set typical {}
        set corners {}
        set sampled 0
        foreach entry $entries {
            lassign $entry corner value is_sample
            lappend all $value
            if {$corner eq "tt" && !$is_sample} {
                set typical $value
            }
            if {$is_sample} {
                set sampled 1
            }
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        set all [lsort -real $all]
        set where [join $corners ", "]
        if {$sampled} {
            append where ", [llength $entries] samples"
        }
        if {$condition ne ""} {
            set words {}
            foreach setting $condition {
                if {[regexp {^iload=([0-9.]+)(u|m)$} $setting -> amount prefix]} {
                    lappend words "$amount [string map {u uA m mA} $prefix] load"
                } elseif {[regexp {^temp=(-?[0-9.]+)$} $setting -> degrees]} {
                    lappend words "$degrees C"
                } elseif {[regexp {^iload=0(\.0)?$} $setting]} {
                    lappend words "no load"
                } elseif {$setting eq "range=1"} {
                    lappend words "high range"
                } elseif {[regexp {^code=([0-9]+)(\.0)?$} $setting -> code]} {
                    lappend words "code $code"
                } else {
                    lappend words $setting
                }
            }
            set where "[join $words {, }]; $where"
        }
        lappend table [list $about $where [number [lindex $all 0]] [number $typical] \
            [number [lindex $all end]] $unit [join $limit " and "]]
    }
    if {!$found} {
        lappend table [list $about "not measured in this run" "" "" "" $unit [join $limit " and "]]
    }
}

# reStructuredText list table
set text ".. Generated by doc/characteristics.tcl from values.csv; do not edit.\n\n"
append text "$run\n\n"
append text ".. list-table::\n   :header-rows: 1\n   :widths: 34 26 8 8 8 6 10\n\n"
append text "   * - Parameter\n     - Conditions\n     - Min\n     - Typ\n     - Max\n     - Unit\n     - Limit\n"
foreach row $table {
    set first 1
    foreach cell $row {
        if {$cell eq ""} {
            set cell "--"
        }
        append text [expr {$first ? "   * - " : "     - "}] $cell \n
        set first 0
    }
}
fileutil::writeFile $output_path $text

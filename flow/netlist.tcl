#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# netlist.tcl  Gate-level Verilog to a SPICE subcircuit
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval netlist {
    variable script   [file normalize [info script]]
    variable power    VIN
    variable ground   VSS
    variable supplies {VPWR VIN  VPB VIN  VGND VSS  VNB VSS}
    variable keywords {module endmodule input output inout wire assign}
}

proc netlist::fail {message} {
    return -code error -errorcode {NETLIST INPUT} $message
}

proc netlist::read_text {path kind} {
    if {![file isfile $path]} {
        fail "$path: no such $kind"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot read the $kind: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Cell library
# ---------------------------------------------------------------------------

# Pins of every .subckt, in order. Continuation lines are joined first,
# passing over comments.
proc netlist::read_library {path} {
    set lines {}
    set line_number 0
    foreach line [split [read_text $path "cell library"] \n] {
        incr line_number
        set line [string trimright $line \r]
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path line $line_number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $line_number $line]
    }

    set cells {}
    foreach entry $lines {
        lassign $entry line_number line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        if {[llength $words] < 2} {
            fail "$path line $line_number: .subckt with no name"
        }
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {
                lappend pins $word
            }
        }
        set name [lindex $words 1]
        if {[dict exists $cells $name] && [dict get $cells $name] ne $pins} {
            fail "$path line $line_number: $name defined twice with other pins"
        }
        dict set cells $name $pins
    }
    if {[dict size $cells] == 0} {
        fail "$path: no .subckt"
    }
    return $cells
}

# ---------------------------------------------------------------------------
# Verilog tokens
# ---------------------------------------------------------------------------

# Tokens are {kind text line}, with kinds name, number, constant and symbol.
# Comments and attributes are dropped.
proc netlist::tokens {path text} {
    set tokens {}
    set line 1
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
            continue
        }
        if {[string is space $char]} {
            incr index
            continue
        }
        set rest [string range $text $index [expr {$index + 1}]]
        if {$rest eq "//"} {
            set end [string first \n $text $index]
            set index [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$rest eq "/*" || $rest eq "(*"} {
            set close [expr {$rest eq "/*" ? "*/" : "*)"}]
            set end [string first $close $text [expr {$index + 2}]]
            if {$end < 0} {
                fail "$path line $line: unterminated $rest"
            }
            incr line [regexp -all \n [string range $text $index $end]]
            set index [expr {$end + 2}]
            continue
        }
        if {$char eq "\\"} {
            if {![regexp -start $index {\A\\(\S+)} $text whole word]} {
                fail "$path line $line: backslash with no name after it"
            }
            lappend tokens [list name $word $line]
            incr index [string length $whole]
            continue
        }
        set matched ""
        foreach {kind pattern} {
            name     {\A[A-Za-z_][A-Za-z0-9_$]*}
            constant {\A[0-9]+'[bBdDhH][0-9a-fA-FxXzZ_]+}
            number   {\A[0-9]+}
        } {
            if {[regexp -start $index $pattern $text matched]} {
                lappend tokens [list $kind $matched $line]
                break
            }
        }
        if {$matched ne ""} {
            incr index [string length $matched]
            continue
        }
        if {$char in {( ) [ ] : ; , . = \{ \}}} {
            lappend tokens [list symbol $char $line]
            incr index
            continue
        }
        fail "$path line $line: unexpected character '$char'"
    }
    return $tokens
}

# ---------------------------------------------------------------------------
# Verilog statements
# ---------------------------------------------------------------------------

# A small recursive-descent reader of the structural subset that Yosys and
# OpenROAD write: one module, non-ANSI ports, wires, assigns and instances
# with named pins.
namespace eval netlist::reader {
    variable path
    variable tokens
    variable position
}

proc netlist::reader::peek {{ahead 0}} {
    variable tokens
    variable position
    set token [lindex $tokens [expr {$position + $ahead}]]
    if {$token eq ""} {
        return {end {} {}}
    }
    return $token
}

proc netlist::reader::line_of {token} {
    variable tokens
    lassign $token kind text line
    if {$line eq ""} {
        set line [lindex $tokens end 2]
    }
    return $line
}

proc netlist::reader::garbled {token expected} {
    variable path
    lassign $token kind text
    set found [expr {$kind eq "end" ? "the end of the file" : "'$text'"}]
    netlist::fail "$path line [line_of $token]: expected $expected, found $found"
}

proc netlist::reader::take {kind {text ""} {expected ""}} {
    variable position
    set token [peek]
    if {[lindex $token 0] ne $kind || ($text ne "" && [lindex $token 1] ne $text)} {
        if {$expected eq ""} {
            set expected [expr {$text ne "" ? "'$text'" : "a $kind"}]
        }
        garbled $token $expected
    }
    incr position
    return [lindex $token 1]
}

proc netlist::reader::at {text} {
    set token [peek]
    expr {[lindex $token 0] eq "symbol" && [lindex $token 1] eq $text}
}

proc netlist::reader::name {expected} {
    set token [peek]
    if {[lindex $token 0] eq "name" && [lindex $token 1] ni $::netlist::keywords} {
        return [take name]
    }
    garbled $token $expected
}

# Optional [msb:lsb]
proc netlist::reader::range {} {
    if {![at "\["]} {
        return {}
    }
    take symbol "\["
    set msb [take number {} "a bit index"]
    take symbol :
    set lsb [take number {} "a bit index"]
    take symbol "\]"
    return [list [scan $msb %d] [scan $lsb %d]]
}

# Constant as a string of bits, most significant first
proc netlist::reader::constant_bits {token} {
    variable path
    lassign $token kind text
    regexp {^([0-9]+)'([bBdDhH])(.*)$} $text whole width base digits
    set width  [scan $width %d]
    set digits [string map {_ ""} $digits]
    if {[regexp {[xXzZ]} $digits]} {
        netlist::fail "$path line [line_of $token]: constant $text is undefined"
    }
    switch -- [string tolower $base] {
        b { set valid [regexp {^[01]+$} $digits] }
        d { set valid [regexp {^[0-9]+$} $digits] }
        h { set valid [regexp {^[0-9a-fA-F]+$} $digits] }
    }
    if {!$valid || $width == 0} {
        netlist::fail "$path line [line_of $token]: cannot read constant $text"
    }
    if {[string tolower $base] ne "b"} {
        set value [expr {[string tolower $base] eq "h" ? "0x$digits" : [scan $digits %lld]}]
        set digits ""
        for {set value [expr {wide($value)}]} {$value > 0} {set value [expr {$value >> 1}]} {
            set digits [expr {$value & 1}]$digits
        }
    }
    set digits [string trimleft $digits 0]
    if {[string length $digits] > $width} {
        netlist::fail "$path line [line_of $token]: constant $text does not fit its width"
    }
    return [string repeat 0 [expr {$width - [string length $digits]}]]$digits
}

# Nets, bits, part selects, constants and concatenations, as a list of
# parts: {constant BITS LINE}, {name NET LINE} for a whole net, or
# {name NET LINE FROM TO} for a select
proc netlist::reader::expression {} {
    set token [peek]
    lassign $token kind text
    if {$kind eq "constant"} {
        take constant
        return [list [list constant [constant_bits $token] [line_of $token]]]
    }
    if {$kind eq "symbol" && $text eq "\{"} {
        take symbol "\{"
        set parts [expression]
        while {[at ,]} {
            take symbol ,
            lappend parts {*}[expression]
        }
        take symbol "\}" "',' or '\}'"
        return $parts
    }
    set net [name "a net"]
    if {![at "\["]} {
        return [list [list name $net [line_of $token]]]
    }
    take symbol "\["
    set from [scan [take number {} "a bit index"] %d]
    set to $from
    if {[at :]} {
        take symbol :
        set to [scan [take number {} "a bit index"] %d]
    }
    take symbol "\]" "':' or '\]'"
    return [list [list name $net [line_of $token] $from $to]]
}

proc netlist::reader::names {expected} {
    set found [list [name $expected]]
    while {[at ,]} {
        take symbol ,
        lappend found [name $expected]
    }
    return $found
}

proc netlist::reader::instance {} {
    set start [peek]
    set cell [name "a statement"]
    set instance [name "an instance name"]
    take symbol (
    set connections {}
    if {![at )]} {
        while {1} {
            take symbol . "'.' before a pin name"
            set pin [name "a pin name"]
            take symbol (
            set net {}
            if {![at )]} {
                set net [expression]
            }
            take symbol )
            if {[dict exists $connections $pin]} {
                variable path
                netlist::fail "$path line [line_of $start]: pin $pin of $instance connected twice"
            }
            dict set connections $pin $net
            if {![at ,]} {
                break
            }
            take symbol ,
        }
    }
    take symbol )
    take symbol \;
    return [dict create cell $cell name $instance connections $connections line [line_of $start]]
}

proc netlist::read_verilog {path} {
    set reader::path     $path
    set reader::tokens   [tokens $path [read_text $path "Verilog netlist"]]
    set reader::position 0

    set design [dict create module "" header {} ports {} nets {} order {} \
                    instances {} assigns {}]
    set modules 0
    set open 0
    while {[lindex [reader::peek] 0] ne "end"} {
        set token [reader::peek]
        lassign $token kind text
        if {$kind ne "name"} {
            reader::garbled $token "a statement"
        }
        if {$text ne "module" && !$open} {
            reader::garbled $token "'module'"
        }
        switch -- $text {
            module {
                if {[incr modules] > 1} {
                    fail "$path line [reader::line_of $token]: a second module; the netlist must be flat"
                }
                reader::take name module
                set open 1
                dict set design module [reader::name "a module name"]
                reader::take symbol (
                if {![reader::at )]} {
                    dict set design header [reader::names "a port name"]
                }
                reader::take symbol )
                reader::take symbol \;
            }
            input - output - inout - wire {
                reader::take name
                set range [reader::range]
                foreach net [reader::names "a net name"] {
                    if {$text ne "wire"} {
                        if {[dict exists $design ports $net]} {
                            fail "$path line [reader::line_of $token]: port $net declared twice"
                        }
                        dict set design ports $net $range
                    }
                    if {[dict exists $design nets $net]} {
                        if {[dict get $design nets $net] ne $range} {
                            fail "$path line [reader::line_of $token]: $net declared again with another width"
                        }
                        continue
                    }
                    dict set design nets $net $range
                    dict lappend design order $net
                }
                reader::take symbol \;
            }
            assign {
                reader::take name assign
                set target [reader::expression]
                reader::take symbol =
                set source [reader::expression]
                reader::take symbol \;
                dict lappend design assigns [list $target $source [reader::line_of $token]]
            }
            endmodule {
                reader::take name endmodule
                set open 0
            }
            default {
                dict lappend design instances [reader::instance]
            }
        }
    }
    if {$modules == 0} {
        fail "$path: no module"
    }
    if {$open} {
        fail "$path: no endmodule"
    }
    foreach port [dict get $design header] {
        if {![dict exists $design ports $port]} {
            fail "$path: port $port has no direction"
        }
    }
    foreach port [dict keys [dict get $design ports]] {
        if {$port ni [dict get $design header]} {
            fail "$path: $port is declared as a port but is not in the module's port list"
        }
    }
    return $design
}

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------

# Bits of a declared net, lowest index first
proc netlist::bits {range} {
    if {$range eq ""} {
        return {{}}
    }
    lassign $range msb lsb
    set low  [expr {min($msb, $lsb)}]
    set high [expr {max($msb, $lsb)}]
    set bits {}
    for {set bit $low} {$bit <= $high} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

# TRIM[3] becomes TRIM3, and any character other than a letter, digit or
# underscore becomes an underscore.
proc netlist::clean {name} {
    regsub -all {\[([0-9]+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _
}

# A net that does not start with a letter (Yosys's _05_) is given a leading
# n, because ngspice's vector expressions cannot read v(x._05_).
proc netlist::spice_name {net {bit ""}} {
    set name [clean $net$bit]
    if {![string is alpha [string index $name 0]]} {
        set name n$name
    }
    return $name
}

# Keys of the bits of an expression, most significant first, after checking
# each net against its declaration. A constant bit's key is '0 or '1.
proc netlist::bit_keys {path design expression} {
    set keys {}
    foreach part $expression {
        lassign $part kind net line from to
        if {$kind eq "constant"} {
            foreach bit [split $net ""] {
                lappend keys '$bit
            }
            continue
        }
        if {![dict exists $design nets $net]} {
            fail "$path line $line: net $net is not declared"
        }
        set range [dict get $design nets $net]
        if {$range eq ""} {
            if {$from ne ""} {
                fail "$path line $line: $net is not a vector"
            }
            lappend keys $net
            continue
        }
        lassign $range msb lsb
        if {$from eq ""} {
            lassign $range from to
        }
        foreach index [list $from $to] {
            if {$index ni [bits $range]} {
                fail "$path line $line: bit $index of $net is out of its range \[$msb:$lsb\]"
            }
        }
        if {($from - $to) * ($msb - $lsb) < 0} {
            fail "$path line $line: select \[$from:$to\] of $net runs against its range \[$msb:$lsb\]"
        }
        set step [expr {$from >= $to ? -1 : 1}]
        for {set index $from} {1} {incr index $step} {
            lappend keys "$net\[$index\]"
            if {$index == $to} {
                break
            }
        }
    }
    return $keys
}

# Key of the one bit on a pin
proc netlist::pin_key {path design expression line description} {
    set keys [bit_keys $path $design $expression]
    if {[llength $keys] != 1} {
        fail "$path line $line: $description takes [llength $keys] bits, one expected"
    }
    return [lindex $keys 0]
}

proc netlist::find {parents key} {
    upvar 1 $parents parent
    while {$parent($key) ne $key} {
        set key $parent($key)
    }
    return $key
}

# Name of every bit. Assign aliases are merged; a group takes its port's
# name, its supply for a constant, or else its first declared net's name.
proc netlist::resolve {path design} {
    variable power
    variable ground

    set keys {}
    set port_keys {}
    foreach net [dict get $design order] {
        foreach bit [bits [dict get $design nets $net]] {
            set key [expr {$bit eq "" ? $net : "$net\[$bit\]"}]
            lappend keys $key
            set spice($key) [spice_name $net $bit]
            if {[dict exists $design ports $net]} {
                lappend port_keys $key
            }
        }
    }
    set spice('0) $ground
    set spice('1) $power
    foreach key [concat $keys '0 '1] {
        set parent($key) $key
    }

    foreach assign [dict get $design assigns] {
        lassign $assign target source line
        if {"constant" in [lmap part $target {lindex $part 0}]} {
            fail "$path line $line: assign to a constant"
        }
        set target_keys [bit_keys $path $design $target]
        set source_keys [bit_keys $path $design $source]
        if {[llength $target_keys] != [llength $source_keys]} {
            fail "$path line $line: assign of [llength $source_keys] bits to [llength $target_keys]"
        }
        foreach target_key $target_keys source_key $source_keys {
            set target_root [find parent $target_key]
            set source_root [find parent $source_key]
            set parent($target_root) $source_root
        }
    }

    # One port at most in each group, and no port on a constant
    set groups {}
    foreach key [concat $keys '0 '1] {
        dict lappend groups [find parent $key] $key
    }
    set names {}
    set owners {}
    dict for {root members} $groups {
        set ports    {}
        set supplies {}
        foreach key $members {
            if {$key in $port_keys} {
                lappend ports $key
            } elseif {$key in {'0 '1}} {
                lappend supplies $key
            }
        }
        if {[llength $supplies] > 1} {
            fail "$path: assign joins 1'b0 and 1'b1"
        }
        if {[llength $ports] > 1} {
            fail "$path: assign joins ports [join $ports { and }], which a subcircuit cannot do without a buffer"
        }
        if {[llength $ports] == 1 && [llength $supplies] == 1} {
            fail "$path: assign ties port [lindex $ports 0] to a constant, which a subcircuit cannot do without a tie cell"
        }
        set first [lindex [concat $supplies $ports $members] 0]
        set name  $spice($first)

        # SPICE folds case, so two groups may not differ only in case.
        set folded [string tolower $name]
        if {[llength $supplies] == 0 && $folded in [string tolower [list $power $ground]]} {
            fail "$path: net $first takes the name of the supply $name"
        }
        if {[dict exists $owners $folded]} {
            fail "$path: nets [dict get $owners $folded] and $first both become $name in SPICE"
        }
        dict set owners $folded $first
        foreach key $members {
            dict set names $key $name
        }
    }
    return $names
}

# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

proc netlist::convert {verilog_path library_path output_name} {
    variable script
    variable power
    variable ground
    variable supplies

    set cells  [read_library $library_path]
    set design [read_verilog $verilog_path]
    set names  [resolve $verilog_path $design]

    set pins [list $power $ground]
    foreach port [dict get $design header] {
        foreach bit [bits [dict get $design ports $port]] {
            lappend pins [spice_name $port $bit]
        }
    }

    set lines {}
    set used {}
    foreach instance [dict get $design instances] {
        dict with instance {}
        if {![dict exists $cells $cell]} {
            fail "$verilog_path line $line: cell $cell of $name is not in $library_path"
        }
        set nodes {}
        foreach pin [dict get $cells $cell] {
            if {[dict exists $supplies $pin]} {
                if {[dict exists $connections $pin]} {
                    fail "$verilog_path line $line: supply pin $pin of $name is connected; it is tied to [dict get $supplies $pin]"
                }
                lappend nodes [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                fail "$verilog_path line $line: pin $pin of $name ($cell) is missing"
            }
            set expression [dict get $connections $pin]
            if {$expression eq ""} {
                fail "$verilog_path line $line: pin $pin of $name ($cell) is not connected"
            }
            set key [pin_key $verilog_path $design $expression $line "pin $pin of $name"]
            lappend nodes [dict get $names $key]
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $cells $cell]} {
                fail "$verilog_path line $line: $cell has no pin $pin (instance $name)"
            }
        }
        set element X[clean $name]
        if {[dict exists $used [string tolower $element]]} {
            fail "$verilog_path line $line: instance $name becomes $element twice in SPICE"
        }
        dict set used [string tolower $element] 1
        lappend lines "$element [join $nodes] $cell"
    }

    set module [dict get $design module]
    set source [file join [file tail [file dirname $script]] [file tail $script]]
    set text [join [list \
        "* $output_name  Generated by $source from $verilog_path" \
        "* with the pins of [file tail $library_path]; do not edit." \
        "" \
        ".subckt $module [join $pins]" \
        {*}$lines \
        ".ends $module" \
        ""] \n]
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# The SPICE file is written under a temporary name and renamed, and a failed
# run removes the old one, so that no stale or partial netlist is simulated.
proc netlist::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: tclsh flow/netlist.tcl NETLIST.v CELLS.spice OUTPUT.spice"
    }
    lassign $arguments verilog_path library_path output_path
    try {
        set text [convert $verilog_path $library_path [file tail $output_path]]
    } trap {NETLIST INPUT} {message options} {
        file delete -force $output_path
        return -options $options $message
    }

    set partial $output_path.partial
    if {[catch {open $partial w} channel]} {
        fail "$output_path: cannot write: $channel"
    }
    try {
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $output_path
    } on error message {
        catch {close $channel}
        file delete -force $partial
        fail "$output_path: cannot write: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        netlist::main $argv
    } trap {NETLIST INPUT} message {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
}

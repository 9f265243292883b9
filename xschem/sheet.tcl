# ---------------------------------------------------------------------------
# sheet.tcl  Procedures shared by the schematic generator scripts
# ---------------------------------------------------------------------------

# Each generator sources this file, emits its symbols, labels and notes into
# ::lines, and ends with write_sheet. Nets are joined by labels, so the
# drawings have no wires.

set lines {}
set label_count 0

proc emit {line} {
    lappend ::lines $line
}

proc text {string x y {size 0.2}} {
    emit "T {$string} $x $y 0 0 $size $size {}"
}

proc note {x y args} {
    text [join $args \n] $x $y
}

proc label {x y net {flip 0}} {
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l[incr ::label_count] sig_type=std_logic lab=$net}"
}

# A kit MOSFET from its symbol, with the kit's junction expressions
proc mos {symbol name x y w l gate drain source body} {
    set model [file rootname $symbol]
    emit "C {sky130_fd_pr/$symbol} $x $y 0 0 {name=$name\nL=$l\nW=$w\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n}"
    label [expr {$x - 20}] $y $gate
    if {[string match pfet* $symbol]} {
        label [expr {$x + 20}] [expr {$y - 30}] $source 1
        label [expr {$x + 20}] [expr {$y + 30}] $drain 1
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $drain 1
        label [expr {$x + 20}] [expr {$y + 30}] $source 1
    }
    label [expr {$x + 20}] $y $body 1
}

# Writes the sheet to the script's first argument, or to NAME.sch beside the
# generator
proc write_sheet {name} {
    if {$::argc > 0} {
        set output [lindex $::argv 0]
    } else {
        set output [file join [file dirname [info script]] $name.sch]
    }
    set file [open $output w]
    puts $file [join $::lines \n]
    close $file
}

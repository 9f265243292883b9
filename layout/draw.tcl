# ---------------------------------------------------------------------------
# draw.tcl  Shared drawing and device-row procedures
# ---------------------------------------------------------------------------

# Routing grid (um)
set track_pitch 0.8
set track_width 0.4
set stub_width  0.3
set spine_pitch 1.0
set spine_width 0.5
set pad_shift   0.0

# Device outlines, relative to the gate centre, from the kit's MOS generator
# with botc 0: pad bottom, pad top, outline bottom, x margin beyond the
# outer contacts. A kind of p or n is the lvt device.
set outline(p)         {0.205 0.435 0.31 0.325}
set outline(n)         {0.16  0.39  0.13 0.145}
set outline(pfet_01v8) $outline(p)
set outline(nfet_01v8) $outline(n)

set buses  [dict create]
set spines [dict create]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut {via bottom top size x y} {
    set half [expr {$size / 2.0}]
    set pad  [expr {$half + 0.07}]
    rect $bottom [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $top    [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $via    [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { cut via1 m1 m2 0.26 $x $y }
proc via2 {x y} { cut via2 m2 m3 0.28 $x $y }
proc via3 {x y} { cut via3 m3 m4 0.32 $x $y }

proc near {a b} { expr {abs($a - $b) < 0.006} }

proc instance_box {name} {
    select cell $name
    set scale [cif scale out]
    set values {}
    foreach value [box values] { lappend values [expr {$value * $scale}] }
    select clear
    return $values
}

# Tap strip or ring on the centre line, with licon, mcon and a metal1 band
proc tap_strip {y x1 x2 tap contact} {
    hwire $tap $y [expr {$x1 - 0.205}] [expr {$x2 + 0.205}] 0.41
    hwire li   $y [expr {$x1 - 0.165}] [expr {$x2 + 0.165}] 0.33
    hwire m1   $y [expr {$x1 - 0.19}]  [expr {$x2 + 0.19}]  0.38
    hwire $contact $y [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] 0.17
    hwire mcon     $y [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] 0.17
}

proc ring {x1 y1 x2 y2 tap contact} {
    tap_strip $y1 $x1 $x2 $tap $contact
    tap_strip $y2 $x1 $x2 $tap $contact
    foreach x [list $x1 $x2] {
        vwire $tap $x $y1 $y2 0.41
        vwire li   $x $y1 $y2 0.33
        vwire m1   $x $y1 $y2 0.38
        vwire $contact $x [expr {$y1 + 0.5}] [expr {$y2 - 0.5}] 0.17
        vwire mcon     $x [expr {$y1 + 0.5}] [expr {$y2 - 0.5}] 0.17
    }
}

proc add_bus {channel net x y} {
    global buses
    set key [list $channel $net]
    if {[dict exists $buses $key]} {
        lassign [dict get $buses $key] y0 xmin xmax
        dict set buses $key [list $y0 [expr {min($x, $xmin)}] [expr {max($x, $xmax)}]]
    } else {
        dict set buses $key [list $y $x $x]
    }
}

# Track of a net: each entry of tracks holds the nets that share it
proc track_index {tracks net} {
    set index 0
    foreach nets $tracks {
        if {$net in $nets} { return $index }
        incr index
    }
    return -1
}

# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------

# Place one kit MOS device so that its gate centre line lies at x y. A kind
# of p or n is the lvt device; any other kind is the kit's device name, with
# an outline of its own.
proc mos {kind name w l nf x y} {
    global outline
    lassign $outline($kind) pad_bottom pad_top below margin
    set pitch [expr {$l + 0.29}]
    set half  [expr {$nf * $pitch / 2.0 + $margin}]
    set left  [expr {$x - $half}]
    set bottom [expr {$y - $w / 2.0 - $below}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    switch -- $kind {
        p       { set device pfet_01v8_lvt }
        n       { set device nfet_01v8_lvt }
        default { set device $kind }
    }
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0 botc 0
    lassign [instance_box $name] bx1 by1 bx2 by2
    if {![near $bx1 $left] || ![near $by1 $bottom] || ![near $bx2 [expr {$x + $half}]]} {
        error "$name placed at $bx1 $by1 $bx2 $by2, expected $left $bottom"
    }
}

# A row of devices with gate tracks above and source/drain tracks below.
# The outer diffusions' via pads move out by pad_shift, which keeps them
# clear of the neighbouring stub on a short device.
# A device is {name w l nf x gate_nets diffusion_nets}; a gate net of < or >
# ties a dummy gate to its left or right diffusion.
proc row {channel kind y gate_tracks sd_tracks devices} {
    global outline track_pitch track_width stub_width pad_shift
    lassign $outline($kind) pad_bottom pad_top below margin
    set wmax 0
    foreach device $devices { set wmax [expr {max($wmax, [lindex $device 1])}] }
    set gate_y0 [expr {$y + $wmax / 2.0 + $pad_top + 0.7}]
    set sd_y0   [expr {$y - $wmax / 2.0 - 0.7}]

    foreach device $devices {
        lassign $device name w l nf x gates diffusions
        mos $kind $name $w $l $nf $x $y
        set pitch [expr {$l + 0.29}]
        set top   [expr {$y + $w / 2.0}]

        for {set k 0} {$k < $nf} {incr k} {
            set gx  [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set net [lindex $gates $k]
            set left_diffusion  [expr {$gx - $pitch / 2.0}]
            set right_diffusion [expr {$gx + $pitch / 2.0}]
            if {$net eq "<"} {
                rect m1 [expr {$left_diffusion - 0.115}] [expr {$top - 0.3}] \
                    [expr {$gx - $l / 2.0 + 0.3}] [expr {$top + $pad_top}]
                continue
            }
            if {$net eq ">"} {
                rect m1 [expr {$gx + $l / 2.0 - 0.3}] [expr {$top - 0.3}] \
                    [expr {$right_diffusion + 0.115}] [expr {$top + $pad_top}]
                continue
            }
            set ty [expr {$gate_y0 + [track_index $gate_tracks $net] * $track_pitch}]
            if {[track_index $gate_tracks $net] < 0} { error "$channel: no gate track $net" }
            vwire m1 $gx [expr {$top + $pad_bottom + 0.02}] [expr {$ty + 0.19}] $stub_width
            via1 $gx $ty
            add_bus $channel/g $net $gx $ty
        }

        for {set j 0} {$j <= $nf} {incr j} {
            set dx  [expr {$x + ($j - $nf / 2.0) * $pitch}]
            set net [lindex $diffusions $j]
            if {[track_index $sd_tracks $net] < 0} { error "$channel: no track $net" }
            set ty [expr {$sd_y0 - [track_index $sd_tracks $net] * $track_pitch}]
            vwire m1 $dx [expr {$ty - 0.19}] [expr {$y - $w / 2.0 + 0.15}] $stub_width
            set px $dx
            if {$j == 0}   { set px [expr {$dx - $pad_shift}] }
            if {$j == $nf} { set px [expr {$dx + $pad_shift}] }
            via1 $px $ty
            add_bus $channel/s $net $px $ty
        }
    }
    set low  [expr {$sd_y0 - ([llength $sd_tracks] - 1) * $track_pitch - 0.4}]
    set high [expr {$gate_y0 + ([llength $gate_tracks] - 1) * $track_pitch + 0.4}]
    return [list $low $high]
}

# Row height below and above the gate centre line, to stack rows
proc row_span {kind wmax gate_tracks sd_tracks} {
    global outline track_pitch
    set pad_top [lindex $outline($kind) 1]
    set below [expr {$wmax / 2.0 + 0.7 + ([llength $sd_tracks] - 1) * $track_pitch + 0.4}]
    set above [expr {$wmax / 2.0 + $pad_top + 0.7 + ([llength $gate_tracks] - 1) * $track_pitch + 0.4}]
    return [list $below $above]
}

proc stack {cursor kind wmax gate_tracks sd_tracks} {
    lassign [row_span $kind $wmax $gate_tracks $sd_tracks] below above
    return [list [expr {$cursor + $below}] [expr {$cursor + $below + $above + 0.6}]]
}

proc span {nf l} { expr {$nf * ($l + 0.29) + 0.29} }

# ---------------------------------------------------------------------------
# Buses and spines
# ---------------------------------------------------------------------------

# Each channel's metal2 bus runs right to its net's metal3 spine, with a
# via1 onto a ring of the same net where the ring's channels include it.
# rings is a list of {net x channels}. A net in local only joins its own
# stubs.
proc join_buses {spine_name rings {local {}}} {
    global buses spines track_width
    upvar $spine_name spine_x
    dict for {key value} $buses {
        lassign $key channel net
        lassign $value y xmin xmax
        if {$net in $local} {
            hwire m2 $y [expr {$xmin - 0.2}] [expr {$xmax + 0.2}] $track_width
            continue
        }
        set x $spine_x($net)
        hwire m2 $y [expr {$xmin - 0.2}] [expr {$x + 0.2}] $track_width
        via2 $x $y
        foreach {ring_net ring_x channels} $rings {
            if {$net eq $ring_net && [lsearch $channels [lindex [split $channel /] 0]] >= 0} {
                via1 $ring_x $y
            }
        }
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] low high
            dict set spines $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set spines $net [list $y $y]
        }
    }
}

# Spines on metal3, each labelled at its top end; the nets in ports are
# the cell's ports.
proc draw_spines {spine_name ports} {
    global spines spine_width
    upvar $spine_name spine_x
    dict for {net extent} $spines {
        lassign $extent low high
        set x $spine_x($net)
        vwire m3 $x [expr {$low - 0.3}] [expr {$high + 0.3}] $spine_width
        box [expr {$x - 0.2}]um [expr {$high}]um [expr {$x + 0.2}]um [expr {$high + 0.2}]um
        label $net c metal3
        if {$net in $ports} { port make }
    }
}

# ---------------------------------------------------------------------------
# Placement and ports
# ---------------------------------------------------------------------------

proc place {x y} {
    box ${x}um ${y}um ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Cuts that Magic writes in a contact area, from the squares rules of its
# GDS output (border, size, space)
proc cuts {layer width height} {
    set rules {
        mcon {0     0.17 0.19}
        via1 {0.055 0.15 0.17}
        via2 {0.04  0.2  0.2}
    }
    lassign [dict get $rules $layer] border size space
    set across [expr {int(($width  - 2 * $border + $space) / ($size + $space) + 1e-9)}]
    set along  [expr {int(($height - 2 * $border + $space) / ($size + $space) + 1e-9)}]
    return [expr {$across * $along}]
}

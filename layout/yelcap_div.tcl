# ---------------------------------------------------------------------------
# yelcap_div.tcl  Trimmed feedback divider layout
# ---------------------------------------------------------------------------

source layout/draw.tcl

set cell       yelcap_div
set gds_file   build/gds/$cell.gds
set plot_file  build/layout/$cell.pnm
set plot_width 800

# Outer via pads moved clear of the neighbouring stub of a short device
set pad_shift 0.1

# Fine string: 32 units of 5.73 x 2 um end to end, a dummy at each end
set fine_units 32
set fine_w     5.73
set fine_l     2
set fine_span  [expr {$fine_l + 4.16}]
set fine_gap   0.8
set fine_pitch [expr {$fine_span + $fine_gap}]

# Coarse string, section and standing load: 1.41 um units side by side
set coarse_w     1.41
set coarse_l     30.3
set coarse_pitch 3.0

set switch_w 2
set switch_l 0.15

set spine_order {VSS VIN TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B
                 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VFB T32 T0 VOUT}
set spine_x0   [expr {($fine_units + 2) * $fine_pitch + 2.0}]
foreach net $spine_order {
    set spine_x($net) [expr {$spine_x0 + [lsearch $spine_order $net] * $spine_pitch}]
}

# ---------------------------------------------------------------------------
# Resistors and channels
# ---------------------------------------------------------------------------

# One res_high_po unit with its lower left corner at x y, upright or laid
# along x. Returns the centres of its two end contacts.
proc resistor {name w l x y {laid 0}} {
    set width [string map {. p} [format %.2f $w]]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name w $w l $l guard 0
    set span [expr {$l + 4.16}]
    if {$laid} {
        select cell $name
        rotate 90
        select clear
        set ends [list [expr {$x + 1.08}] [expr {$y + $w / 2.0}] \
            [expr {$x + $span - 1.08}] [expr {$y + $w / 2.0}]]
        set size [list $span $w]
    } else {
        set ends [list [expr {$x + $w / 2.0}] [expr {$y + 1.08}] \
            [expr {$x + $w / 2.0}] [expr {$y + $span - 1.08}]]
        set size [list $w $span]
    }
    lassign [instance_box $name] bx1 by1 bx2 by2
    if {![near $bx1 $x] || ![near $by1 $y] || ![near [expr {$bx2 - $bx1}] [lindex $size 0]] \
            || ![near [expr {$by2 - $by1}] [lindex $size 1]]} {
        error "$name placed at $bx1 $by1 $bx2 $by2, expected $x $y"
    }
    return $ends
}

# Left-edge track assignment. spans is a dict of net to {xmin xmax}; nets
# in spine_nets run on to their spine. Returns the list of track groups.
proc assign_tracks {spans spine_nets} {
    global spine_x
    set intervals {}
    dict for {net span} $spans {
        lassign $span xmin xmax
        if {$net in $spine_nets} { set xmax $spine_x($net) }
        lappend intervals [list $net $xmin $xmax]
    }
    set tracks {}
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net xmin xmax
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $xmin} {
                lset tracks $t [concat [lindex $tracks $t] $net]
                lset ends $t $xmax
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $net]
            lappend ends $xmax
        }
    }
    return $tracks
}

proc widen {spans_name net x} {
    upvar $spans_name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] xmin xmax
        dict set spans $net [list [expr {min($x, $xmin)}] [expr {max($x, $xmax)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Resistor ends to a channel of tracks above (side 1) or below (side -1)
# the row; terminals is a list of {net x y}. Returns the channel's far edge.
proc channel {name side y0 terminals spine_nets} {
    global track_pitch stub_width
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y
        widen spans $net $x
    }
    set tracks [assign_tracks $spans $spine_nets]
    foreach terminal $terminals {
        lassign $terminal net x y
        set ty [expr {$y0 + $side * [track_index $tracks $net] * $track_pitch}]
        vwire m1 $x $y [expr {$ty + $side * 0.19}] $stub_width
        via1 $x $ty
        add_bus $name $net $x $ty
    }
    return [expr {$y0 + $side * ([llength $tracks] - 1) * $track_pitch + $side * 0.4}]
}

proc build {} {
    global cell gds_file plot_file plot_width fine_units fine_w fine_l fine_span fine_gap \
        fine_pitch coarse_w coarse_l coarse_pitch switch_w switch_l spine_x \
        spine_order spine_x0 spines track_pitch stub_width

    set rings {}

    # -----------------------------------------------------------------------
    # Fine string
    # -----------------------------------------------------------------------

    # Units end to end: the junction ahead of unit k is tap Tk, the free
    # ends of units 0 and 31 are T0 and T32, and the dummies are shorted
    # to VSS.
    set fine_y  0.0
    set half    [expr {$fine_w / 2.0}]
    set fine_top [expr {$fine_y + $half}]
    set terminals {}
    for {set unit -1} {$unit <= $fine_units} {incr unit} {
        set x [expr {($unit + 1) * $fine_pitch}]
        set x0($unit) $x
        resistor RF$unit $fine_w $fine_l $x [expr {$fine_y - $half}] 1
        if {$unit < 0 || $unit == $fine_units} {
            rect m1 [expr {$x + 0.06}] [expr {$fine_y - $half + 0.02}] \
                [expr {$x + $fine_span - 0.06}] [expr {$fine_y + $half - 0.02}]
            lappend terminals [list VSS [expr {$x + $fine_span / 2.0}]]
        }
    }
    set tap(0) [expr {$x0(0) + 1.08}]
    for {set k 1} {$k < $fine_units} {incr k} {
        set tap($k) [expr {$x0($k) - $fine_gap / 2.0}]
        rect m1 [expr {$x0([expr {$k - 1}]) + $fine_span - 2.105}] [expr {$fine_y - $half + 0.02}] \
            [expr {$x0($k) + 2.105}] [expr {$fine_y + $half - 0.02}]
    }
    set tap($fine_units) [expr {$x0([expr {$fine_units - 1}]) + $fine_span - 1.08}]
    for {set k 0} {$k <= $fine_units} {incr k} {
        lappend terminals [list T$k $tap($k)]
    }

    # -----------------------------------------------------------------------
    # Tap tree
    # -----------------------------------------------------------------------

    # One row in the tree's own order: each level-1 switch sits over its
    # tap, and each higher switch in the gap between the two inputs that it
    # selects from, so every node is local. The even input of a pair is
    # taken by the complement bit, the odd one by the true bit.
    set devices {}
    for {set k 0} {$k < $fine_units} {incr k} {
        set gate [expr {$k % 2 ? "TRIM0" : "TRIM0_B"}]
        lappend devices [list M1_$k $tap($k) $gate T$k N1_[expr {$k / 2}]]
    }
    for {set level 2} {$level <= 5} {incr level} {
        set bit [expr {$level - 1}]
        set inputs [expr {$fine_units >> $bit}]
        for {set j 0} {$j < $inputs} {incr j} {
            set gap [expr {$j * (1 << $bit) + (1 << ($bit - 1)) - 1}]
            set x [expr {($tap($gap) + $tap([expr {$gap + 1}])) / 2.0}]
            set gate [expr {$j % 2 ? "TRIM$bit" : "TRIM${bit}_B"}]
            set output [expr {$level == 5 ? "VFB" : "N${level}_[expr {$j / 2}]"}]
            lappend devices [list M${level}_$j $x $gate N${bit}_$j $output]
        }
    }

    # Source stubs land on the tap's own stub, and both share the source's
    # pad, which pad_shift moves out
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        widen spans $net $x
    }
    set row_devices {}
    foreach device $devices {
        lassign $device name x gate source drain
        widen spans $source [expr {$x - 0.1}]
        widen spans $drain  [expr {$x + 0.54}]
        lappend row_devices [list $name $switch_w $switch_l 1 [expr {$x + 0.22}] \
            [list $gate] [list $source $drain]]
    }
    set sd_tracks [assign_tracks $spans {VSS T0 T32 VFB}]
    set gate_tracks {TRIM0_B TRIM0 TRIM1_B TRIM1 TRIM2_B TRIM2 TRIM3_B TRIM3 TRIM4_B TRIM4}
    set cursor [expr {$fine_top + 1.0}]
    lassign [stack $cursor n $switch_w $gate_tracks $sd_tracks] y cursor
    row tree n $y $gate_tracks $sd_tracks $row_devices

    # Tap and dummy stubs up to the same tracks
    set sd_y0 [expr {$y - $switch_w / 2.0 - 0.7}]
    foreach terminal $terminals {
        lassign $terminal net x
        set ty [expr {$sd_y0 - [track_index $sd_tracks $net] * $track_pitch}]
        vwire m1 $x [expr {$fine_top - 0.1}] [expr {$ty + 0.19}] $stub_width
        via1 [expr {$x - 0.1}] $ty
        add_bus tree/s $net [expr {$x - 0.1}] $ty
    }

    # p-tap strip over the gate tracks, to the VSS spine
    set strip_y [expr {$cursor + 0.2}]
    tap_strip $strip_y 0.0 $spine_x(VSS) psd psc
    via1 $spine_x(VSS) $strip_y
    via2 $spine_x(VSS) $strip_y
    dict set spines VSS [list $strip_y $strip_y]

    # -----------------------------------------------------------------------
    # Coarse string and standing load
    # -----------------------------------------------------------------------

    # Upper (U) and lower (L) units in U L L U, the section, U L L U, with
    # a dummy at each end, so that both halves share one centroid; the
    # standing load follows at the end of the row. Each unit is {name
    # length bottom top}.
    set units {
        RD1 30.3 VSS VSS   RU1 30.3 N1 VOUT   RL1 30.3 T32 N5   RL2 30.3 N6 N5
        RU2 30.3 N1 N2     RC 10.4 T32 T0     RU3 30.3 N3 N2    RL3 30.3 N6 N7
        RL4 30.3 VSS N7    RU4 30.3 N3 T0     RD2 30.3 VSS VSS
        RB1 30.3 NB1 VOUT  RB2 30.3 NB1 NB2   RB3 30.3 NB3 NB2  RB4 30.3 NB3 NB4
        RB5 30.3 VSS NB4
    }
    set count [expr {[llength $units] / 4}]
    set row_x [expr {$spine_x0 - 3.0 - $count * $coarse_pitch}]

    # The row sits on its lower channel, whose depth the end nets set
    set low_y [expr {$strip_y + 1.4}]
    set spans {}
    set index 0
    foreach {name length bottom_net top_net} $units {
        widen spans $bottom_net [expr {$row_x + $index * $coarse_pitch + $coarse_w / 2.0}]
        incr index
    }
    set depth [llength [assign_tracks $spans {VSS T32}]]
    set row_y [expr {$low_y + ($depth - 1) * $track_pitch + 1.4}]

    set lower {}
    set upper {}
    set index 0
    foreach {name length bottom_net top_net} $units {
        set x [expr {$row_x + $index * $coarse_pitch}]
        lassign [resistor $name $coarse_w $length $x $row_y] bx by tx ty
        lappend lower [list $bottom_net $bx $by]
        lappend upper [list $top_net $tx $ty]
        if {$name in {RD1 RD2}} {
            vwire m1 $bx $by $ty 0.3
        }
        incr index
    }
    channel coarse_low -1 [expr {$row_y - 1.4}] $lower {VSS T32}
    set row_top [expr {$row_y + $coarse_l + 4.16}]
    set cursor [channel coarse_high 1 [expr {$row_top + 1.4}] $upper {VSS VOUT T0}]

    # -----------------------------------------------------------------------
    # Complements of the trim bits
    # -----------------------------------------------------------------------

    set xc [expr {$spine_x0 - 12.0}]
    set bits {0 1 2 3 4}
    set nmos_bottom [expr {$cursor + 2.0}]
    set cursor [expr {$nmos_bottom + 1.0}]
    set gates {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
    set sd    {VSS TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B}
    lassign [stack $cursor nfet_01v8 0.42 $gates $sd] y cursor
    row complement_n nfet_01v8 $y $gates $sd [lmap bit $bits {
        list MN$bit 0.42 0.15 1 [expr {$xc + ($bit - 2) * 2.5}] [list TRIM$bit] [list TRIM${bit}_B VSS]
    }]
    set nmos_top [expr {$cursor + 0.4}]
    ring [expr {$xc - 8.0}] $nmos_bottom [expr {$xc + 8.0}] $nmos_top psd psc
    lappend rings VSS [expr {$xc + 8.0}] {complement_n}

    set vin_bottom [expr {$nmos_top + 2.5}]
    set cursor [expr {$vin_bottom + 1.0}]
    set sd {VIN TRIM0_B TRIM1_B TRIM2_B TRIM3_B TRIM4_B}
    lassign [stack $cursor pfet_01v8 0.84 $gates $sd] y cursor
    row complement_p pfet_01v8 $y $gates $sd [lmap bit $bits {
        list MP$bit 0.84 0.15 1 [expr {$xc + ($bit - 2) * 2.5}] [list TRIM$bit] [list VIN TRIM${bit}_B]
    }]
    set vin_top [expr {$cursor + 0.4}]
    ring [expr {$xc - 8.0}] $vin_bottom [expr {$xc + 8.0}] $vin_top nsd nsc
    rect nwell [expr {$xc - 8.6}] [expr {$vin_bottom - 0.6}] [expr {$xc + 8.6}] [expr {$vin_top + 0.6}]
    lappend rings VIN [expr {$xc + 8.0}] {complement_p}

    # -----------------------------------------------------------------------
    # Spines and the feedforward MIM
    # -----------------------------------------------------------------------

    set all_local {}
    dict for {key value} $::buses {
        set net [lindex $key 1]
        if {![info exists spine_x($net)]} { lappend all_local $net }
    }
    join_buses spine_x $rings $all_local

    # CFF right of the spines: bottom plate (metal3) to VOUT, top plate
    # (metal4) across to T0
    set mim_x [expr {$spine_x(VOUT) + 1.5}]
    set mim_y [expr {$row_y + 8.0}]
    box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CFF w 18 l 18
    lassign [instance_box CFF] cx1 cy1 cx2 cy2
    rect m3 [expr {$spine_x(VOUT) - 0.25}] [expr {$cy1 + 2.0}] [expr {$cx1 + 1.0}] [expr {$cy1 + 6.0}]
    set strap_y [expr {$cy1 + 12.0}]
    hwire m4 $strap_y [expr {$spine_x(T0) - 0.25}] [expr {$cx1 + 4.0}] 1.0
    via3 $spine_x(T0) $strap_y
    foreach {net y} [list VOUT [expr {$cy1 + 4.0}] T0 $strap_y] {
        lassign [dict get $spines $net] low high
        dict set spines $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }

    draw_spines spine_x {VIN VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    select top cell
    set to_um [cif scale out]
    lassign [lmap value [select bbox] {expr {$value * $to_um}}] x1 y1 x2 y2
    puts [format "area %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $gds_file

    # The plot draws only expanded subcells, and takes its colours from the
    # display styles, which a run without a display has not loaded (make plots).
    box ${x1}um ${y1}um ${x2}um ${y2}um
    expand
    plot pnm $plot_file $plot_width
}

drc off
snap internal
load $cell -silent

# Any error leaves Magic with a non-zero exit and no GDS.
if {[catch build message]} {
    puts stderr "$cell: $message"
    file delete -force $gds_file
    exit 1
}
quit -noprompt

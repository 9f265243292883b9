# ---------------------------------------------------------------------------
# yelcap_segment.tcl  Second pass segment and range switch layout
# ---------------------------------------------------------------------------

source layout/straps.tcl
source layout/draw.tcl
source layout/pass_array.tcl

set cell       yelcap_segment
set gds_file   build/gds/$cell.gds
set plot_file  build/layout/$cell.pnm
set plot_width 600
set strap_max  0.5

# Outer via pads moved clear of the neighbouring stub of a short device
set pad_shift 0.1

# Switch block left of the array, spines between them
set spine_order {VSS RANGE RANGE_N RANGE_BUF JOIN JOIN_N VG GATE VIN}
set spine_x0    -19.5
set ring_half   16.0
set block_x     [expr {$spine_x0 - 2.0 - $ring_half}]
set bank_bottom -24.0

# RJ and RJN, each 220 um of res_high_po 0.35 um wide, drawn as four 55 um
# units in series in a bank of horizontal units
set unit_l      55
set unit_pitch  1.5
set unit_span   [expr {$unit_l + 4.16}]

# ---------------------------------------------------------------------------
# Resistor bank
# ---------------------------------------------------------------------------

# Units 0 to 3 are RJ (RANGE_BUF to JOIN), 4 to 7 RJN (RANGE_N to JOIN_N).
# Neighbours are joined at alternate ends, so both ends of each resistor
# lie on the right, next to the spines.
proc bank {x0 y0} {
    global unit_l unit_pitch unit_span
    foreach {first upper lower} {0 RANGE_BUF JOIN 4 RANGE_N JOIN_N} {
        for {set k 0} {$k < 4} {incr k} {
            set unit [expr {$first + $k}]
            set y [expr {$y0 + $unit * $unit_pitch}]
            box ${x0}um [expr {$y - 0.175}]um ${x0}um [expr {$y - 0.175}]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XR$unit w 0.35 l $unit_l guard 0
            select cell XR$unit
            rotate 90
            select clear
            lassign [instance_box XR$unit] rx1 ry1 rx2 ry2
            if {![near $rx1 $x0] || ![near [expr {$rx2 - $rx1}] $unit_span]} {
                error "XR$unit placed at $rx1 $ry1 $rx2 $ry2"
            }
            set left  [expr {$rx1 + 1.08}]
            set right [expr {$rx2 - 1.08}]
            if {$k < 3} {
                set x [expr {$k % 2 ? $right : $left}]
                vwire m1 $x [expr {$y - 0.15}] [expr {$y + $unit_pitch + 0.15}] 0.3
            }
        }
        set y_upper [expr {$y0 + $first * $unit_pitch}]
        set y_lower [expr {$y0 + ($first + 3) * $unit_pitch}]
        foreach {net y} [list $upper $y_upper $lower $y_lower] {
            via1 $right $y
            add_bus bank $net $right $y
        }
    }
    return [expr {$y0 + 7 * $unit_pitch + 0.5}]
}

# The switches as single-finger devices in a row, since the kit's generator
# alternates the gate contacts of a short multi-finger device between its
# ends, which a row's stubs cannot reach. Fingers of 15 um keep the count,
# and so every simulation of the core, small.
proc fingers {name count w l pitch x gate} {
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set xk [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        lappend devices [list ${name}_$k $w $l 1 $xk [list $gate] {GATE VG}]
    }
    return $devices
}

proc build {} {
    global cell gds_file plot_file plot_width strap_max block_x ring_half bank_bottom \
        spine_order spine_x0 spine_pitch spines unit_span vin_x1 gate_x2 bottom top \
        vout_x1 vout_x2

    straps::report [pass_array] $strap_max

    set xc $block_x
    set rings {}
    set bank_top [bank [expr {$spine_x0 - 1.0 - $unit_span}] $bank_bottom]

    # -----------------------------------------------------------------------
    # NMOS group in a VSS p-tap ring
    # -----------------------------------------------------------------------

    set nmos_bottom [expr {$bank_top + 1.5}]
    set cursor [expr {$nmos_bottom + 1.0}]
    set straps {}

    # MOS capacitor on JOIN, then the nfet switch, then the inverters
    set gates {JOIN}
    set sd    {VSS}
    lassign [stack $cursor nfet_01v8 15 $gates $sd] y cursor
    row ncap nfet_01v8 $y $gates $sd [list \
        [list XMCN 15 8 3 $xc {JOIN JOIN JOIN} {VSS VSS VSS VSS}]]

    lappend straps [expr {$cursor + 0.4}]
    set cursor [expr {$cursor + 1.4}]
    set gates {JOIN}
    set sd    {GATE VG}
    lassign [stack $cursor n 15 $gates $sd] y cursor
    row nswitch n $y $gates $sd [fingers XMTN 4 15 0.15 1.4 $xc JOIN]

    lappend straps [expr {$cursor + 0.4}]
    set cursor [expr {$cursor + 1.4}]
    set gates {RANGE RANGE_N}
    set sd    {VSS RANGE_N RANGE_BUF}
    lassign [stack $cursor nfet_01v8 0.42 $gates $sd] y cursor
    row nlogic nfet_01v8 $y $gates $sd [list \
        [list XMIN 0.42 0.15 1 [expr {$xc - 3}] {RANGE}   {RANGE_N VSS}] \
        [list XMBN 0.42 0.15 1 [expr {$xc + 3}] {RANGE_N} {RANGE_BUF VSS}]]

    set nmos_top [expr {$cursor + 0.4}]
    set ring_left  [expr {$xc - $ring_half}]
    set ring_right [expr {$xc + $ring_half}]
    ring $ring_left $nmos_bottom $ring_right $nmos_top psd psc
    foreach y $straps { tap_strip $y $ring_left $ring_right psd psc }
    lappend rings VSS $ring_right {ncap nswitch nlogic}

    # -----------------------------------------------------------------------
    # VIN well: inverters and pull-up, pfet switch, MOS capacitor on JOIN_N
    # -----------------------------------------------------------------------

    set vin_bottom [expr {$nmos_top + 2.5}]
    set cursor [expr {$vin_bottom + 1.0}]
    set straps {}

    set gates {RANGE RANGE_N JOIN}
    set sd    {VIN RANGE_N RANGE_BUF GATE}
    lassign [stack $cursor pfet_01v8 0.84 $gates $sd] y cursor
    row plogic pfet_01v8 $y $gates $sd [list \
        [list XMIP 0.84 0.15 1 [expr {$xc - 9}] {RANGE}   {VIN RANGE_N}] \
        [list XMBP 0.84 0.15 1 [expr {$xc - 6}] {RANGE_N} {VIN RANGE_BUF}] \
        [list XMPU 0.42 8    1 [expr {$xc + 3}] {JOIN}    {VIN GATE}]]

    lappend straps [expr {$cursor + 0.4}]
    set cursor [expr {$cursor + 1.4}]
    set gates {JOIN_N}
    set sd    {VG GATE}
    lassign [stack $cursor pfet_01v8 15 $gates $sd] y cursor
    row pswitch pfet_01v8 $y $gates $sd [fingers XMTP 8 15 0.25 1.2 $xc JOIN_N]

    lappend straps [expr {$cursor + 0.4}]
    set cursor [expr {$cursor + 1.4}]
    set gates {JOIN_N}
    set sd    {VIN}
    lassign [stack $cursor pfet_01v8 15 $gates $sd] y cursor
    row pcap pfet_01v8 $y $gates $sd [list \
        [list XMCP 15 8 3 $xc {JOIN_N JOIN_N JOIN_N} {VIN VIN VIN VIN}]]

    set vin_top [expr {$cursor + 0.4}]
    ring $ring_left $vin_bottom $ring_right $vin_top nsd nsc
    foreach y $straps { tap_strip $y $ring_left $ring_right nsd nsc }
    rect nwell [expr {$ring_left - 0.6}] [expr {$vin_bottom - 0.6}] \
        [expr {$ring_right + 0.6}] [expr {$vin_top + 0.6}]
    lappend rings VIN $ring_right {plogic pswitch pcap}

    # -----------------------------------------------------------------------
    # Buses and spines
    # -----------------------------------------------------------------------

    foreach net $spine_order {
        set spine_x($net) [expr {$spine_x0 + [lsearch $spine_order $net] * $spine_pitch}]
    }
    join_buses spine_x $rings

    # GATE from its spine to the array's gate bus in metal1, under the VIN
    # spines, at a height clear of every bus
    set link_y ""
    for {set y -4.0} {$y < 40.0} {set y [expr {$y + 0.1}]} {
        set clear 1
        dict for {key value} $::buses {
            if {abs([lindex $value 0] - $y) < 0.9} { set clear 0; break }
        }
        if {$clear} { set link_y $y; break }
    }
    if {$link_y eq ""} { error "no clear height for the GATE link" }
    via2 $spine_x(GATE) $link_y
    via1 $spine_x(GATE) $link_y
    hwire m1 $link_y [expr {$spine_x(GATE) - 0.2}] $gate_x2 0.4
    lassign [dict get $spines GATE] low high
    dict set spines GATE [list [expr {min($low, $link_y)}] [expr {max($high, $link_y)}]]

    # VIN spine joined to the array's VIN spine in metal3
    lassign [dict get $spines VIN] low high
    rect m3 [expr {$spine_x(VIN) - 0.25}] [expr {min($low, $bottom)}] $vin_x1 [expr {max($high, $top)}]

    draw_spines spine_x {VIN VSS VG RANGE}

    # VOUT on the array's spine
    set mid [expr {($bottom + $top) / 2.0}]
    pin VOUT metal3 $vout_x1 [expr {$mid - 1}] $vout_x2 [expr {$mid + 1}]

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

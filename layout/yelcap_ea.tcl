# ---------------------------------------------------------------------------
# yelcap_ea.tcl  Layout of the folded-cascode error amplifier
# ---------------------------------------------------------------------------

set cell       yelcap_ea
set gds_file   build/gds/$cell.gds
set plot_file  build/layout/$cell.pnm
set plot_width 400

set center_x   24.5

source layout/draw.tcl

proc build {} {
    global center_x buses spines spine_pitch spine_width track_width cell gds_file plot_file plot_width

    set xc $center_x
    set rings {}

    # -----------------------------------------------------------------------
    # NMOS group in a VSS p-tap ring
    # -----------------------------------------------------------------------

    set nmos_bottom 0.5
    set resistor_y  [expr {$nmos_bottom + 1.4}]
    set cursor      [expr {$resistor_y + 1.2}]

    # Folding sinks interdigitated: A is MN1 (F1), B is MN2 (F2) with the
    # two boost units MN2B (gate BG) at the middle of the row. Neighbouring
    # fingers share a drain, so fingers pair up and the 7 + 7 split as
    # D AA BB AA B | BB AA BB A | D, centroids 0.5 finger either side of
    # the middle, with a dummy at each row end.
    set sink_gate {VBN BG}
    set sink_sd   {VSS F1 F2 BG VBN}
    lassign [stack $cursor n 4 $sink_gate $sink_sd] y cursor
    set gap 1.0
    set w1 [span 8 2]
    set w2 [span 7 2]
    set w3 [span 1 2]
    set x0 [expr {$xc - ($w1 + $w2 + $w3 + 2 * $gap) / 2.0}]
    set rows(sink) [row sink n $y $sink_gate $sink_sd [list \
        [list XMN_a 4 2 8 [expr {$x0 + $w1 / 2.0}] \
            {< VBN VBN VBN VBN VBN VBN BG} \
            {VSS VSS F1 VSS F2 VSS F1 VSS F2}] \
        [list XMN_b 4 2 7 [expr {$x0 + $w1 + $gap + $w2 / 2.0}] \
            {BG VBN VBN VBN VBN VBN VBN} \
            {VSS F2 VSS F1 VSS F2 VSS F1}] \
        [list XMN_d 4 2 1 [expr {$x0 + $w1 + $w2 + 2 * $gap + $w3 / 2.0}] \
            {>} {VSS VSS}]]]

    # Boost bias resistor below the sinks, ends up to the VBN and BG tracks
    set resistor_x [expr {$xc - 22.08}]
    box ${resistor_x}um [expr {$resistor_y - 0.175}]um ${resistor_x}um [expr {$resistor_y - 0.175}]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRB w 0.35 l 40 guard 0
    select cell XRB
    rotate 90
    select clear
    lassign [instance_box XRB] rx1 ry1 rx2 ry2
    if {![near $rx1 $resistor_x] || ![near [expr {$rx2 - $rx1}] 44.16]} {
        error "XRB placed at $rx1 $ry1 $rx2 $ry2"
    }
    set sd_y0 [expr {$y - 2.0 - 0.7}]
    foreach {x net index} [list [expr {$rx1 + 1.08}] VBN 4 [expr {$rx2 - 1.08}] BG 3] {
        set ty [expr {$sd_y0 - $index * 0.8}]
        vwire m1 $x [expr {$resistor_y - 0.12}] [expr {$ty + 0.19}] 0.3
        via1 $x $ty
        add_bus sink/s $net $x $ty
    }

    # NMOS cascodes and the cascode-bias devices MB2, MB3
    set cascode_gate {VCN VBN}
    set cascode_sd   {VSS VCN VCP F1 F2 PD VG}
    lassign [stack $cursor n 5 $cascode_gate $cascode_sd] y cursor
    set rows(cascode) [row cascode n $y $cascode_gate $cascode_sd [list \
        [list XMB2 1 3   1 [expr {$xc - 12}] {VCN}     {VCN VSS}] \
        [list XMC2 5 0.5 2 [expr {$xc - 3}]  {VCN VCN} {PD F2 PD}] \
        [list XMC1 5 0.5 2 [expr {$xc + 3}]  {VCN VCN} {VG F1 VG}] \
        [list XMB3 4 2   1 [expr {$xc + 12}] {VBN}     {VCP VSS}]]]

    set nmos_top [expr {$cursor + 0.4}]
    set ring_left  [expr {$xc - 23.6}]
    set ring_right [expr {$xc + 23.6}]
    ring $ring_left $nmos_bottom $ring_right $nmos_top psd psc
    lappend rings VSS $ring_right {sink cascode}

    # -----------------------------------------------------------------------
    # VIN well: tail, mirror load, PMOS cascodes, MB1 and MB4
    # -----------------------------------------------------------------------

    # The well is 38 um wide, so taps run between the rows as well to keep
    # every p-diffusion within 15 um of an n-tap (LU.3).
    set vin_bottom [expr {$nmos_top + 2.5}]
    set straps {}
    set cursor [expr {$vin_bottom + 1.0}]

    set cascode_gate {VCP VBP}
    set cascode_sd   {VIN VCN VCP PA PB PD VG}
    lassign [stack $cursor p 8 $cascode_gate $cascode_sd] y cursor
    row pcascode p $y $cascode_gate $cascode_sd [list \
        [list XMB4 2 1   1 [expr {$xc - 12}] {VCP}             {VCP VIN}] \
        [list XMP4 5 0.5 4 [expr {$xc - 3}]  {VCP VCP VCP VCP} {PD PB PD PB PD}] \
        [list XMP3 5 0.5 4 [expr {$xc + 3}]  {VCP VCP VCP VCP} {VG PA VG PA VG}] \
        [list XMB1 8 4   2 [expr {$xc + 12}] {VBP VBP}         {VCN VIN VCN}]]

    # Mirror load, ML1 (PA) and ML2 (PB) interdigitated in pairs of fingers
    set load_gate {PD}
    set load_sd   {VIN PA PB}
    set load_gates {< PD PD PD PD PD PD PD PD >}
    foreach {channel name drains} {
        load_b XML2 {PB PA PA PB}
        load_a XML1 {PA PB PB PA}
    } {
        lappend straps [expr {$cursor + 0.4}]
        set cursor [expr {$cursor + 1.4}]
        lassign [stack $cursor p 10 $load_gate $load_sd] y cursor
        lassign $drains d2 d4 d6 d8
        row $channel p $y $load_gate $load_sd [list \
            [list $name 10 2 10 $xc $load_gates \
                [list VIN VIN $d2 VIN $d4 VIN $d6 VIN $d8 VIN VIN]]]
    }

    # Tail, 16 fingers in two rows
    set tail_gate {VBP}
    set tail_sd   {VIN TAIL}
    foreach channel {tail_b tail_a} {
        lappend straps [expr {$cursor + 0.4}]
        set cursor [expr {$cursor + 1.4}]
        lassign [stack $cursor p 8 $tail_gate $tail_sd] y cursor
        row $channel p $y $tail_gate $tail_sd [list \
            [list XMT_$channel 8 4 8 $xc {VBP VBP VBP VBP VBP VBP VBP VBP} \
                {TAIL VIN TAIL VIN TAIL VIN TAIL VIN TAIL}]]
    }

    set vin_top [expr {$cursor + 0.4}]
    set vin_left  [expr {$xc - 19.0}]
    set vin_right [expr {$xc + 19.0}]
    ring $vin_left $vin_bottom $vin_right $vin_top nsd nsc
    foreach y $straps { tap_strip $y $vin_left $vin_right nsd nsc }
    rect nwell [expr {$vin_left - 0.6}] [expr {$vin_bottom - 0.6}] \
        [expr {$vin_right + 0.6}] [expr {$vin_top + 0.6}]
    lappend rings VIN $vin_right {pcascode load_b load_a tail_b tail_a}

    # -----------------------------------------------------------------------
    # Input pair in its own well, bulk and ring on TAIL
    # -----------------------------------------------------------------------

    # Common centroid: A is XM1 (VREF, F1), B is XM2 (VFB, F2).
    # Row a is ABBAABBAAB and row b is BAABBAABBA, with a dummy at each end.
    set pair_bottom [expr {$vin_top + 3.0}]
    set cursor [expr {$pair_bottom + 1.0}]
    set pair_width [span 10 1]
    set dummy_offset [expr {$pair_width / 2.0 + 0.45 + 0.79}]
    foreach {channel gate_tracks sd_tracks gates diffusions} {
        pair_b {VFB VREF} {TAIL F2 F1}
            {VFB VREF VREF VFB VFB VREF VREF VFB VFB VREF}
            {F2 TAIL F1 TAIL F2 TAIL F1 TAIL F2 TAIL F1}
        pair_a {VREF VFB} {TAIL F1 F2}
            {VREF VFB VFB VREF VREF VFB VFB VREF VREF VFB}
            {F1 TAIL F2 TAIL F1 TAIL F2 TAIL F1 TAIL F2}
    } {
        lassign [stack $cursor p 10 $gate_tracks $sd_tracks] y cursor
        row $channel p $y $gate_tracks $sd_tracks [list \
            [list XD_${channel}_l 10 1 1 [expr {$xc - $dummy_offset}] {<} {TAIL TAIL}] \
            [list XM_$channel 10 1 10 $xc $gates $diffusions] \
            [list XD_${channel}_r 10 1 1 [expr {$xc + $dummy_offset}] {>} {TAIL TAIL}]]
    }

    set pair_top [expr {$cursor + 0.4}]
    set pair_left  [expr {$xc - 11.0}]
    set pair_right [expr {$xc + 11.0}]
    ring $pair_left $pair_bottom $pair_right $pair_top nsd nsc
    rect nwell [expr {$pair_left - 0.6}] [expr {$pair_bottom - 0.6}] \
        [expr {$pair_right + 0.6}] [expr {$pair_top + 0.6}]
    lappend rings TAIL $pair_right {pair_b pair_a}

    # -----------------------------------------------------------------------
    # Buses, spines and ring taps
    # -----------------------------------------------------------------------

    set spine_order {VSS VIN VBN BG F1 F2 VG PD PA PB VCP VCN VBP TAIL VREF VFB}
    set spine_x0 [expr {$ring_right + 2.0}]
    foreach net $spine_order {
        set spine_x($net) [expr {$spine_x0 + [lsearch $spine_order $net] * $spine_pitch}]
    }

    join_buses spine_x $rings

    # Boost sense MIM right of the spines, BG on the top plate (metal4)
    set mim_x [expr {$spine_x0 + [llength $spine_order] * $spine_pitch + 2.0}]
    set mim_y [expr {$nmos_bottom}]
    box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 15 l 15
    lassign [instance_box XCB] cx1 cy1 cx2 cy2
    set cx [expr {$cx1 + 8.43}]
    set cy [expr {$cy1 + 7.7}]
    hwire m4 $cy [expr {$spine_x(BG) - 0.25}] [expr {$cx - 7.0}] 1.0
    via3 $spine_x(BG) $cy
    lassign [dict get $spines BG] low high
    dict set spines BG [list [expr {min($low, $cy)}] [expr {max($high, $cy)}]]
    rect m3 [expr {$cx + 8.43}] [expr {$cy - 0.5}] [expr {$cx + 9.43}] [expr {$cy + 0.5}]
    box [expr {$cx + 8.63}]um [expr {$cy - 0.3}]um [expr {$cx + 9.23}]um [expr {$cy + 0.3}]um
    label VOUT c metal3
    port make

    draw_spines spine_x {VIN VSS VBP VBN VREF VFB VG}

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    select top cell
    set size [instance_box_top]
    puts "yelcap_ea: $size um"
    gds write $gds_file
    # The plot draws only expanded subcells, and takes its colours from
    # the display styles, which a run without a display has not loaded
    # (make plots).
    select top cell
    expand
    plot pnm $plot_file $plot_width
}

proc instance_box_top {} {
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    format "%.2f x %.2f" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]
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

# ---------------------------------------------------------------------------
# pass_array.tcl  Pass device rows, straps and spines
# ---------------------------------------------------------------------------

# Pass array: rows of 18 fingers abutted on their n-tap rings
set rows        4
set fingers     18
set finger_w    10
set gate_l      0.18
set pitch       0.48
set row_pitch   11.66
set ring_x      4.89
set ring_y      5.83

# Source and drain stripes in metal1, widened to take via1
set stripe_half 0.16
set stripe_end  5.0
set mcon_length 9.88

# Metal2 comb over each row, VIN and VOUT teeth in turn
set teeth       8
set tooth_h     1.0
set tooth_pitch 1.25

# Spines on metal2 and metal3, gate bus on metal1
set vin_x1      -10.0
set vin_x2      -4.55
set vout_x1     4.9
set vout_x2     10.4
set gate_x1     -6.4
set gate_x2     -5.6
set bottom      -6.2
set top         [expr {($rows - 1) * $row_pitch + 6.2}]

# Draws the array with its spines and returns the strap steps of VIN and
# VOUT for straps::report.
proc pass_array {} {
    global rows fingers finger_w gate_l pitch row_pitch ring_x ring_y \
        stripe_half stripe_end mcon_length teeth tooth_h tooth_pitch \
        vin_x1 vin_x2 vout_x1 vout_x2 gate_x1 gate_x2 bottom top

    array set count {mcon,VIN 0 mcon,VOUT 0 via1,VIN 0 via1,VOUT 0 stripes,VIN 0 stripes,VOUT 0}
    set reach   [expr {$fingers / 2.0 * $pitch + $stripe_half}]
    set comb_h  [expr {$teeth * $tooth_pitch - ($tooth_pitch - $tooth_h)}]

    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$row * $row_pitch}]
        place [expr {-$ring_x}] [expr {$yc - $ring_y}]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp$row \
            w $finger_w l $gate_l nf $fingers guard 1 viagt 100 viagb 100

        # Sources on even stripes, drains on odd
        for {set i 0} {$i <= $fingers} {incr i} {
            set xs  [expr {($i - $fingers / 2.0) * $pitch}]
            set net [expr {$i % 2 ? "VOUT" : "VIN"}]
            rect m1 [expr {$xs - $stripe_half}] [expr {$yc - $stripe_end}] \
                [expr {$xs + $stripe_half}] [expr {$yc + $stripe_end}]
            incr count(mcon,$net) [cuts mcon 0.17 $mcon_length]
            incr count(stripes,$net)
        }

        # Comb teeth
        set first [expr {$yc - $comb_h / 2.0}]
        for {set k 0} {$k < $teeth} {incr k} {
            set y1 [expr {$first + $k * $tooth_pitch}]
            set y2 [expr {$y1 + $tooth_h}]
            if {$k % 2 == 0} {
                rect m2 $vin_x1 $y1 $reach $y2
                set net VIN
            } else {
                rect m2 [expr {$pitch - $reach}] $y1 $vout_x2 $y2
                set net VOUT
            }
            for {set i [expr {$k % 2}]} {$i <= $fingers} {incr i 2} {
                set xs [expr {($i - $fingers / 2.0) * $pitch}]
                rect via1 [expr {$xs - $stripe_half}] $y1 [expr {$xs + $stripe_half}] $y2
                incr count(via1,$net) [cuts via1 [expr {2 * $stripe_half}] $tooth_h]
            }
        }

        # Gate bars at both ends, over the generator's alternate poly contacts
        set bar_top    [expr {($fingers / 2.0 - 0.5) * $pitch + 0.145}]
        set bar_bottom [expr {($fingers / 2.0 - 1.5) * $pitch + 0.145}]
        rect m1 $gate_x1 [expr {$yc + 5.205}] $bar_top    [expr {$yc + 5.435}]
        rect m1 $gate_x1 [expr {$yc - 5.435}] $bar_bottom [expr {$yc - 5.205}]

        # n-tap ring up to the VIN spine
        foreach side {-1 1} {
            set yr [expr {$yc + $side * $ring_y}]
            rect via1 -4.865  [expr {$yr - 0.13}] -4.545 [expr {$yr + 0.13}]
            rect m2   $vin_x1 [expr {$yr - 0.13}] -4.545 [expr {$yr + 0.13}]
        }
    }

    rect m1 $gate_x1 -5.435 $gate_x2 [expr {($rows - 1) * $row_pitch + 5.435}]

    # ---------------------------------------------------------------------------
    # Spines
    # ---------------------------------------------------------------------------

    # via2 keeps 0.65 um clear on the right for a via3 column if one is needed
    foreach net {VIN VOUT} x1 [list $vin_x1 $vout_x1] x2 [list $vin_x2 $vout_x2] {
        rect m2   $x1 $bottom $x2 $top
        rect m3   $x1 $bottom $x2 $top
        rect via2 [expr {$x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$x2 - 0.65}] [expr {$top - 0.1}]
        set count(via2,$net) [cuts via2 [expr {$x2 - $x1 - 0.75}] [expr {$top - $bottom - 0.2}]]
    }

    # -----------------------------------------------------------------------
    # Strap resistance
    # -----------------------------------------------------------------------


    # Each strap runs from the local interconnect of the stripes to the middle
    # of its spine. In metal1 the current is taken over the longest run from
    # a contact to a tooth's via1, in metal2 along a whole tooth, and in the
    # spine along half its length with half the current, all as if every path
    # carried the full share.
    set row_teeth [expr {$rows * $teeth / 2}]
    set spine_length [expr {$top - $bottom}]
    foreach net {VIN VOUT} x1 [list $vin_x1 $vout_x1] x2 [list $vin_x2 $vout_x2] \
            tooth [list [expr {$reach - $vin_x2}] [expr {$vout_x1 - $pitch + $reach}]] {
        set outer [expr {($stripe_end - $comb_h / 2.0) + $tooth_pitch}]
        set paths [expr {$count(stripes,$net) * $teeth / 2}]
        lappend straps $net [list \
            [list mcon $count(mcon,$net)] \
            [list m1   [expr {$outer / (2 * $stripe_half) / $paths}]] \
            [list via1 $count(via1,$net)] \
            [list m2   [expr {$tooth / $tooth_h / $row_teeth}]] \
            [list via2 $count(via2,$net)] \
            [list {m2 m3} [expr {$spine_length / (4.0 * ($x2 - $x1))}]]]
    }
    return $straps
}

# ---------------------------------------------------------------------------
# yelcap_pass.tcl  Pass array, Rz and Cc layout
# ---------------------------------------------------------------------------

source layout/straps.tcl
source layout/draw.tcl
source layout/pass_array.tcl

set cell       yelcap_pass
set gds_file   build/gds/$cell.gds
set plot_file  build/layout/$cell.pnm
set plot_width 600
set strap_max  0.5

# ---------------------------------------------------------------------------
# Floorplan, in um
# ---------------------------------------------------------------------------

# Rz, and the metal4 route from its lower end to the Cc top plates
set rz_x        -14.0
set rz_y        17.5
set nz_y1       -9.0
set nz_y2       -8.2
set nz_x1       -11.1
set nz_x2       -10.7

# Cc: MIM units in columns, one unit at a time
set cc_columns  {2 2 1}
set cc_unit     27
set cc_width    28.86
set cc_height   27.4
set cc_rise     28.6
set cc_left     11.0
set cc_pitch    30.4
set cc_bottom   -7.8

# Any error leaves Magic with a non-zero exit and no GDS.
if {[catch {

drc off
load $cell -silent

# ---------------------------------------------------------------------------
# Pass array
# ---------------------------------------------------------------------------

set straps [pass_array]

# ---------------------------------------------------------------------------
# Rz and the p-tap
# ---------------------------------------------------------------------------

place [expr {$rz_x - 1.27}] [expr {$rz_y - 11.145}]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz w 1.41 l 17 viagt 100

# VG from the upper end to the gate bus
rect m1 [expr {$rz_x - 0.4}] [expr {$rz_y + 9.1}] $gate_x2 [expr {$rz_y + 9.9}]

# NZ from the lower end up to metal4
set y1 [expr {$rz_y - 9.9}]
set y2 [expr {$rz_y - 9.1}]
rect m1   [expr {$rz_x - 0.4}] $y1 -11.9 $y2
rect via1 -12.3  $y1 -11.9  $y2
rect m2   -12.3  $y1 -11.3  $y2
rect via2 -11.7  $y1 -11.3  $y2
rect m3   -11.7  $y1 $nz_x2 $y2
rect via3 $nz_x1 $y1 $nz_x2 $y2
rect m4   $nz_x1 $nz_y1 $nz_x2 $y2

# VSS on the ring's upper side
set vss_y [expr {$rz_y + 11.145}]
rect m1 [expr {$rz_x - 1.0}] [expr {$vss_y - 0.115}] [expr {$rz_x + 1.0}] [expr {$vss_y + 0.115}]

# ---------------------------------------------------------------------------
# Cc
# ---------------------------------------------------------------------------

# Units are placed one at a time, since the generator's arrays carry the
# fixed box of their last unit only and land off the requested place.
set unit   0
set column 0
foreach units $cc_columns {
    set xl [expr {$cc_left + $column * $cc_pitch}]
    set cx [expr {$xl + $cc_width / 2.0}]
    for {set row 0} {$row < $units} {incr row} {
        set yl [expr {$cc_bottom + $row * $cc_rise}]
        place $xl $yl
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc$unit w $cc_unit l $cc_unit
        incr unit

        # Top plate to the unit below
        if {$row > 0} {
            rect m4 [expr {$cx - 10}] [expr {$yl - 1.6}] [expr {$cx - 2}] [expr {$yl + 0.4}]
        }
    }

    # Top plate down to the NZ route
    rect m4 [expr {$xl + 4}] $nz_y1 [expr {$xl + 8}] [expr {$cc_bottom + 0.4}]

    # Bottom plate from the VOUT spine, and on to the next column
    if {$column == 0} {
        rect m3 $vout_x2 $bottom $xl $top
    }
    set next [lindex $cc_columns [expr {$column + 1}]]
    if {$next ne ""} {
        set shared [expr {min($units, $next)}]
        rect m3 [expr {$xl + $cc_width}] $cc_bottom [expr {$xl + $cc_pitch}] \
            [expr {$cc_bottom + ($shared - 1) * $cc_rise + $cc_height}]
    }
    set cc_right [expr {$xl + $cc_width}]
    incr column
}

rect m4 $nz_x1 $nz_y1 $cc_right $nz_y2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set mid [expr {($bottom + $top) / 2.0}]
pin VIN  metal3 $vin_x1  [expr {$mid - 1}] $vin_x2  [expr {$mid + 1}]
pin VG   metal1 $gate_x1 [expr {$mid - 1}] $gate_x2 [expr {$mid + 1}]
pin VOUT metal3 $vout_x1 [expr {$mid - 1}] $vout_x2 [expr {$mid + 1}]
pin VSS  metal1 [expr {$rz_x - 1.0}] [expr {$vss_y - 0.115}] [expr {$rz_x + 1.0}] [expr {$vss_y + 0.115}]
box ${nz_x1}um ${nz_y1}um ${nz_x2}um ${nz_y2}um
label NZ c metal4

# ---------------------------------------------------------------------------
# Strap resistance
# ---------------------------------------------------------------------------

straps::report $straps $strap_max

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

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

} message]} {
    puts stderr "$cell: $message"
    file delete -force $gds_file
    exit 1
}

quit -noprompt

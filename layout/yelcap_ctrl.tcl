# ---------------------------------------------------------------------------
# yelcap_ctrl.tcl  The register's routed layout from the stock flow
# ---------------------------------------------------------------------------
# Reads the flow's GDS (make flow) and writes it again with the top cell's
# pin stubs drawn in metal. The flow streams each pin as a pin shape alone
# (69/16 on met2), past the end of its routed wire; Magic reads a pin shape
# as metal, so the top cell written from Magic carries the drawn stub under
# the label. The kit's cells and the vias are copied from the flow's GDS
# unchanged.

set cell      yelcap_ctrl
set flow_gds  build/flow/$cell.gds
set gds_file  build/gds/$cell.gds
set plot_file build/layout/$cell.pnm
set plot_width 400

proc build {} {
    global cell flow_gds gds_file plot_file plot_width
    if {![file exists $flow_gds]} {
        error "$flow_gds is missing; run make flow"
    }
    gds readonly true
    gds read $flow_gds
    load $cell
    # The top cell alone is made writable and is written from its paint
    cellname writeable $cell true
    foreach key {GDS_FILE GDS_START GDS_END} {
        property $key {}
    }
    # No shapes of the top cell's own from the cells' interactions: Magic
    # otherwise adds implant pieces where the kit's cells meet, which left
    # nsdm and psdm notches 0.1 um wide beside the tap cells
    cif *hier write disable
    cif *array write disable
    gds write $gds_file
    select top cell
    expand
    plot pnm $plot_file $plot_width
}

drc off
if {[catch build message]} {
    puts stderr "$cell: $message"
    file delete -force $gds_file
    exit 1
}
quit -noprompt

# ---------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of yelcap_ctrl on sky130_fd_sc_hd
# ---------------------------------------------------------------------------

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "synth.tcl: PDK_ROOT is not set"
}
set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source  [file join $root rtl yelcap_ctrl.sv]
set output  [file join $root build ctrl yelcap_ctrl.v]

# Cells left out: the tie cell is two resistors and no transistor, the
# lpflow cells carry extra supply pins, and the probe cells are for test.
set avoided {}
foreach pattern {*__conb_* *__lpflow_* *__probe_*} {
    lappend avoided -dont_use $pattern
}

# Elaboration, with the cells as black boxes so that check sees their
# pin directions
read_liberty -lib $liberty
read_slang $source --top yelcap_ctrl
hierarchy -check -top yelcap_ctrl
synth -flatten -top yelcap_ctrl

# Mapping
dfflibmap -liberty $liberty {*}$avoided
abc -liberty $liberty {*}$avoided
opt_clean -purge

# Constants stay 1'b0 and 1'b1, which the SPICE netlister ties to VSS and
# VIN, because the kit's tie cell is two resistors and no transistor.
setundef -zero
opt_clean -purge

check -assert
stat -liberty $liberty

file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output

* Pins of three cells, in the kit's order, for the netlist tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends

* Port list continued on a second line
.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ENDS

// reset_gates.v  Test case of the reset test: the register as a hand-written
// gate-level netlist over the kit's cells, every flop reset or set by RST_N
// and POR_N through one AND gate. reset_unreset_flop.v is the same with one
// flop left without reset, reset_por_ignored.v with one flop on RST_N alone.

module yelcap_ctrl (LE, POR_N, RANGE, RST_N, SCK, SDI, SDO, TRIM);
 input LE;
 input POR_N;
 output RANGE;
 input RST_N;
 input SCK;
 input SDI;
 output SDO;
 output [4:0] TRIM;

 wire [5:0] shift;
 wire [5:0] shadow;
 wire [5:0] shift_d;
 wire [5:0] shadow_d;
 wire sck_n;
 wire reset_n;

 sky130_fd_sc_hd__and2_1 reset_and (.A(RST_N), .B(POR_N), .X(reset_n));

 sky130_fd_sc_hd__mux2_1 shift_mux0 (.A0(SDI), .A1(shift[0]), .S(LE), .X(shift_d[0]));
 sky130_fd_sc_hd__dfrtp_1 shift_reg0 (.CLK(SCK), .D(shift_d[0]), .RESET_B(reset_n), .Q(shift[0]));
 sky130_fd_sc_hd__mux2_1 shift_mux1 (.A0(shift[0]), .A1(shift[1]), .S(LE), .X(shift_d[1]));
 sky130_fd_sc_hd__dfrtp_1 shift_reg1 (.CLK(SCK), .D(shift_d[1]), .RESET_B(reset_n), .Q(shift[1]));
 sky130_fd_sc_hd__mux2_1 shift_mux2 (.A0(shift[1]), .A1(shift[2]), .S(LE), .X(shift_d[2]));
 sky130_fd_sc_hd__dfrtp_1 shift_reg2 (.CLK(SCK), .D(shift_d[2]), .RESET_B(reset_n), .Q(shift[2]));
 sky130_fd_sc_hd__mux2_1 shift_mux3 (.A0(shift[2]), .A1(shift[3]), .S(LE), .X(shift_d[3]));
 sky130_fd_sc_hd__dfrtp_1 shift_reg3 (.CLK(SCK), .D(shift_d[3]), .RESET_B(reset_n), .Q(shift[3]));
 sky130_fd_sc_hd__mux2_1 shift_mux4 (.A0(shift[3]), .A1(shift[4]), .S(LE), .X(shift_d[4]));
 sky130_fd_sc_hd__dfrtp_1 shift_reg4 (.CLK(SCK), .D(shift_d[4]), .RESET_B(reset_n), .Q(shift[4]));
 sky130_fd_sc_hd__mux2_1 shift_mux5 (.A0(shift[4]), .A1(shift[5]), .S(LE), .X(shift_d[5]));
 sky130_fd_sc_hd__dfstp_1 shift_reg5 (.CLK(SCK), .D(shift_d[5]), .SET_B(reset_n), .Q(shift[5]));
 sky130_fd_sc_hd__mux2_1 shadow_mux0 (.A0(shadow[0]), .A1(shift[0]), .S(LE), .X(shadow_d[0]));
 sky130_fd_sc_hd__dfrtp_1 shadow_reg0 (.CLK(SCK), .D(shadow_d[0]), .RESET_B(reset_n), .Q(shadow[0]));
 sky130_fd_sc_hd__mux2_1 shadow_mux1 (.A0(shadow[1]), .A1(shift[1]), .S(LE), .X(shadow_d[1]));
 sky130_fd_sc_hd__dfrtp_1 shadow_reg1 (.CLK(SCK), .D(shadow_d[1]), .RESET_B(reset_n), .Q(shadow[1]));
 sky130_fd_sc_hd__mux2_1 shadow_mux2 (.A0(shadow[2]), .A1(shift[2]), .S(LE), .X(shadow_d[2]));
 sky130_fd_sc_hd__dfrtp_1 shadow_reg2 (.CLK(SCK), .D(shadow_d[2]), .RESET_B(reset_n), .Q(shadow[2]));
 sky130_fd_sc_hd__mux2_1 shadow_mux3 (.A0(shadow[3]), .A1(shift[3]), .S(LE), .X(shadow_d[3]));
 sky130_fd_sc_hd__dfrtp_1 shadow_reg3 (.CLK(SCK), .D(shadow_d[3]), .RESET_B(reset_n), .Q(shadow[3]));
 sky130_fd_sc_hd__mux2_1 shadow_mux4 (.A0(shadow[4]), .A1(shift[4]), .S(LE), .X(shadow_d[4]));
 sky130_fd_sc_hd__dfrtp_1 shadow_reg4 (.CLK(SCK), .D(shadow_d[4]), .RESET_B(reset_n), .Q(shadow[4]));
 sky130_fd_sc_hd__mux2_1 shadow_mux5 (.A0(shadow[5]), .A1(shift[5]), .S(LE), .X(shadow_d[5]));
 sky130_fd_sc_hd__dfstp_1 shadow_reg5 (.CLK(SCK), .D(shadow_d[5]), .SET_B(reset_n), .Q(shadow[5]));
 sky130_fd_sc_hd__inv_1 sck_inv (.A(SCK), .Y(sck_n));
 sky130_fd_sc_hd__dfstp_1 sdo_reg (.CLK(sck_n), .D(shift[5]), .SET_B(reset_n), .Q(SDO));
 assign TRIM = shadow[5:1];
 assign RANGE = shadow[0];
endmodule

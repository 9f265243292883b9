module bus(CLK, RST_N, CODE);
  input CLK;
  input RST_N;
  output [2:0] CODE;
  wire [2:0] CODE;
  wire [1:0] shift;
  wire \next.d ;
  sky130_fd_sc_hd__dfrtp_1 low (.CLK(CLK), .D(\next.d ), .Q(shift[0]), .RESET_B(RST_N));
  sky130_fd_sc_hd__dfrtp_1 high (.CLK(CLK), .D(shift[0]), .Q(shift[1]), .RESET_B(RST_N));
  sky130_fd_sc_hd__inv_1 feedback (.A(CODE[2]), .Y(\next.d ));
  sky130_fd_sc_hd__inv_1 top (.A(shift[1]), .Y(CODE[0]));
  assign CODE[2:1] = shift;
endmodule

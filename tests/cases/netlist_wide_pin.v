module wide(A, Y);
  input [1:0] A;
  output Y;
  sky130_fd_sc_hd__inv_1 gate (.A(A), .Y(Y));
endmodule

module missing(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 gate (.A(A), .Y(Y));
endmodule

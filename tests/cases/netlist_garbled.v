module garbled(A, Y);
  input A;
  output Y;
  wire mid;
  sky130_fd_sc_hd__inv_1 first (.A(A), .Y(mid));
  sky130_fd_sc_hd__inv_1 second (.A(mid) .Y(Y));
endmodule

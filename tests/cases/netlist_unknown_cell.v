module unknown(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__buf_4 driver (.A(A), .X(Y));
endmodule

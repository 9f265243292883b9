module cut(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 gate (.A(A), .Y(Y));

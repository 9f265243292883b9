module alias(A, Y, Z);
  input A;
  output Y;
  output Z;
  wire _0_;
  wire _1_;
  wire _2_;
  wire low;
  sky130_fd_sc_hd__inv_1 first (.A(A), .Y(_0_));
  sky130_fd_sc_hd__inv_1 second (.A(_1_), .Y(Z));
  sky130_fd_sc_hd__nand2_1 tied (.A(_2_), .B(low), .Y(Y));
  assign Y = _0_;
  assign _1_ = _0_;
  assign _2_ = 1'b1;
  assign low = 1'b0;
endmodule

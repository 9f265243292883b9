/* A NAND gate and an inverter, written as Yosys writes them */

module pair(A, B, Y);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  wire mid;
  (* src = "pair.sv:7" *)
  sky130_fd_sc_hd__nand2_1 gate (
    .A(A),
    .B(B),
    .Y(mid)
  );
  // the pins in another order than the cell's
  sky130_fd_sc_hd__inv_1 out (
    .Y(Y),
    .A(mid)
  );
endmodule

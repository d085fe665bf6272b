// One sg13g2_dlhrq_1 with every pin at a port, for checks read from a library.
module one_sg13g2_dlhrq_1 (D, GATE, RESET_B, Q);
  input D, GATE, RESET_B;
  output Q;

  sg13g2_dlhrq_1 dut (.D(D), .GATE(GATE), .RESET_B(RESET_B), .Q(Q));
endmodule

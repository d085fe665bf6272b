// One sg13g2_dllrq_1 with every pin at a port, for checks read from a library.
module one_sg13g2_dllrq_1 (D, GATE_N, RESET_B, Q);
  input D, GATE_N, RESET_B;
  output Q;

  sg13g2_dllrq_1 dut (.D(D), .GATE_N(GATE_N), .RESET_B(RESET_B), .Q(Q));
endmodule

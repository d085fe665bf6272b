// One sg13g2_dfrbp_2 with every pin at a port, for checks read from a library.
module one_sg13g2_dfrbp_2 (CLK, D, RESET_B, Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;

  sg13g2_dfrbp_2 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule

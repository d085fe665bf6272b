// One sg13g2_dfrbp_2 with its ports brought out, for the power check.
module one_flop (CLK, D, RESET_B, Q, Q_N);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  output Q_N;

  sg13g2_dfrbp_2 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule

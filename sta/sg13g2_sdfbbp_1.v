// One sg13g2_sdfbbp_1 with every pin at a port, for checks read from a library.
module one_sg13g2_sdfbbp_1 (CLK, D, SCD, SCE, RESET_B, SET_B, Q, Q_N);
  input CLK, D, SCD, SCE, RESET_B, SET_B;
  output Q, Q_N;

  sg13g2_sdfbbp_1 dut (.CLK(CLK), .D(D), .SCD(SCD), .SCE(SCE), .RESET_B(RESET_B), .SET_B(SET_B), .Q(Q), .Q_N(Q_N));
endmodule

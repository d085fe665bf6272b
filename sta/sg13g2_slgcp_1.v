// One sg13g2_slgcp_1 with every pin at a port, for checks read from a library.
module one_sg13g2_slgcp_1 (CLK, GATE, SCE, GCLK);
  input CLK, GATE, SCE;
  output GCLK;

  sg13g2_slgcp_1 dut (.CLK(CLK), .GATE(GATE), .SCE(SCE), .GCLK(GCLK));
endmodule

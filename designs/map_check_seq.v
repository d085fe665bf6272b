// Always-on retention chain for the low supplies: flip-flops, latches open on either clock level and an
// instantiated clock gate, with no logic, so that it maps with the project's library alone where the kit
// gives no Liberty of its logic cells.
module map_check_seq (
  input  wire clk,
  input  wire rst_n,
  input  wire run,       // clock enable of the first flip-flop
  input  wire d,
  output reg  q_first,
  output reg  q_hi,
  output reg  q_lo,
  output reg  q_last
);

  wire gclk;

  // CLOCK GATE
  sg13g2_slgcp_1 gate (.GATE(run), .SCE(1'b0), .CLK(clk), .GCLK(gclk));

  always @(posedge gclk or negedge rst_n)
    if (!rst_n)
      q_first <= 1'b0;
    else
      q_first <= d;

  // LATCHES, open while the clock is high and while it is low
  always @*
    if (!rst_n)
      q_hi = 1'b0;
    else if (clk)
      q_hi = q_first;

  always @*
    if (!rst_n)
      q_lo = 1'b0;
    else if (!clk)
      q_lo = q_hi;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q_last <= 1'b0;
    else
      q_last <= q_lo;

endmodule

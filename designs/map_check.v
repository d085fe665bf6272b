// Always-on wake-up timer: a gated counter, its period register, a sticky wake flag and two status latches.
module map_check (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       run,       // counter clock enable
  input  wire       load,      // take period on the next clock
  input  wire [5:0] period,
  input  wire       wake_n,    // external wake, active low
  input  wire       scan_en,
  input  wire       scan_in,
  output wire       wake,
  output wire       wake_b,
  output reg        status_hi,
  output reg        status_lo
);

  wire gclk;
  reg  [5:0] count;
  reg  [5:0] limit;

  // CLOCK GATE
  sg13g2_slgcp_1 gate (.GATE(run), .SCE(1'b0), .CLK(clk), .GCLK(gclk));

  // COUNTER
  always @(posedge gclk or negedge rst_n)
    if (!rst_n)
      count <= 6'd0;
    else if (count == limit)
      count <= 6'd0;
    else
      count <= count + 6'd1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      limit <= 6'd0;
    else if (load)
      limit <= period;

  wire match = run & (count == limit);

  // WAKE FLAG
  sg13g2_sdfbbp_1 flag (.CLK(clk), .D(match | wake), .RESET_B(rst_n), .SET_B(wake_n), .SCD(scan_in),
                        .SCE(scan_en), .Q(wake), .Q_N(wake_b));

  // STATUS LATCHES, open while the clock is high and while it is low
  always @*
    if (!rst_n)
      status_hi = 1'b0;
    else if (clk)
      status_hi = wake;

  always @*
    if (!rst_n)
      status_lo = 1'b0;
    else if (!clk)
      status_lo = count[5];

endmodule

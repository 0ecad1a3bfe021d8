// ---------------------------------------------------------------------------
//  div2_tb.v    stscl_div2 model divides from its first clock edge
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module div2_tb;
  reg  clk = 1'b0;
  wire clk_n = ~clk;
  wire q, q_n;
  integer k;

  stscl_div2 #(.START(`START)) dut (.CLK(clk), .CLK_N(clk_n), .Q(q), .Q_N(q_n),
                                    .VN(1'b1), .VP(1'b1), .VDD(), .VSS());

  // Q and Q_N at time 0 and just before each rising edge, 100 us apart
  initial begin
    #1 $display("state %b %b", q, q_n);
    for (k = 0; k < 8; k = k + 1) begin
      #49999 clk = 1'b1;
      #49999 $display("state %b %b", q, q_n);
      #2 clk = 1'b0;
    end
    $finish;
  end
endmodule

// A 4-bit counter with enable and asynchronous active-low reset, a transparent-high latch that
// follows the count while `hold` is high, a transparent-low latch on the enable, and two plain
// flops (posedge and negedge).  Used by tests/sta_liberty.rs to check that
// `dfflibmap -liberty <written lib>` maps every flop and latch onto the written library's cells
// (DFFASRHQNx1, DFFHQNx1, DFFLQNx1, DHLx1, DLLx2).
module counter (
  input            clk,
  input            rst_n,
  input            en,
  input            hold,
  output reg [3:0] q,
  output reg [3:0] snap,
  output reg       en_l,
  output reg       wrap,
  output reg       en_n
);
  // plain posedge flop: $_DFF_P_
  always @(posedge clk) wrap <= &q;

  // plain negedge flop: $_DFF_N_
  always @(negedge clk) en_n <= en_l;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)  q <= 4'd0;
    else if (en) q <= q + 4'd1;

  // transparent while hold is high: $_DLATCH_P_
  always @*
    if (hold) snap = q;

  // transparent while clk is low: $_DLATCH_N_
  always @*
    if (!clk) en_l = en;
endmodule

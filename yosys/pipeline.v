// A small pipeline for the timing-driven mapping (yosys/map_timing.ys): two input registers,
// a 4-bit adder into an output register, and a transparent-high latch on the registers' XOR.
// Its flops and latch map onto DFFHQNx1 and DHLx1 only, so a sample library of those cells
// (with ICGx1) suffices.
module pipeline (
  input            clk,
  input      [3:0] a,
  input      [3:0] b,
  output reg [4:0] s,
  output reg [3:0] x
);
  reg [3:0] ra, rb;
  always @(posedge clk) begin
    ra <= a;
    rb <= b;
    s  <= ra + rb;
  end
  // transparent while clk is high: $_DLATCH_P_
  always @*
    if (clk) x = ra ^ rb;
endmodule

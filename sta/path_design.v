// A small timed path for the timing validation (tests/timing_validate.rs, sta/path.tcl):
// flop -> transparent latch -> flop, the capturing flop clocked through an ICG.
//   ff1 (DFFHQNx1, rising edge) launches n1 at every rising clk edge;
//   lat (DHLx1, transparent while clk is high) passes n1 to n2 (OpenSTA: time borrowed);
//   icg (ICGx1, ENA=en high, SE=se low) gates clk into gclk;
//   ff2 (DFFHQNx1) captures n2 on gclk and drives the output port q.
// The nets' wire capacitances are in sta/path_design.spef; the ngspice replay
// (src/validate/path.rs) instances the cells' extracted netlists with the same connections
// and puts the same capacitances on the nets.
module path_design (clk, d, en, se, q);
  input clk, d, en, se;
  output q;
  wire n1, n2, gclk;
  DFFHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .QN(n1));
  DHLx1_ASAP7_75t_R lat (.CLK(clk), .D(n1), .Q(n2));
  ICGx1_ASAP7_75t_R icg (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R ff2 (.CLK(gclk), .D(n2), .QN(q));
endmodule

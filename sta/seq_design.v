// A small sequential design for the leakage checks: one instance of each product cell of the
// written library (full names, _ASAP7_75t_R), plus a scan chain of two SDFHx2 where the second
// flop's SI is the first flop's QN.  Every data/clock/enable pin is driven by its own primary
// input, so a test can put each instance in any state its library lists (Recipe A).
module seq_design (
  input  ff_h_clk, ff_h_d,
  input  ff_l_clk, ff_l_d,
  input  ff_asr_clk, ff_asr_d, ff_asr_resetn, ff_asr_setn,
  input  lat_h_clk, lat_h_d,
  input  lat_l_clk, lat_l_d,
  input  icg_clk, icg_ena, icg_se,
  input  sdf0_clk, sdf0_d, sdf0_se, sdf0_si,
  input  sdf1_clk, sdf1_d, sdf1_se,
  output ff_h_qn, ff_l_qn, ff_asr_qn, lat_h_q, lat_l_q, icg_gclk, scan_mid, scan_out
);
  DFFHQNx1_ASAP7_75t_R    ff_h   (.CLK(ff_h_clk), .D(ff_h_d), .QN(ff_h_qn));
  DFFLQNx1_ASAP7_75t_R    ff_l   (.CLK(ff_l_clk), .D(ff_l_d), .QN(ff_l_qn));
  DFFASRHQNx1_ASAP7_75t_R ff_asr (.CLK(ff_asr_clk), .D(ff_asr_d), .RESETN(ff_asr_resetn),
                                  .SETN(ff_asr_setn), .QN(ff_asr_qn));
  DHLx1_ASAP7_75t_R       lat_h  (.CLK(lat_h_clk), .D(lat_h_d), .Q(lat_h_q));
  DLLx2_ASAP7_75t_R       lat_l  (.CLK(lat_l_clk), .D(lat_l_d), .Q(lat_l_q));
  ICGx1_ASAP7_75t_R       icg    (.CLK(icg_clk), .ENA(icg_ena), .SE(icg_se), .GCLK(icg_gclk));
  SDFHx2_ASAP7_75t_R      sdf0   (.CLK(sdf0_clk), .D(sdf0_d), .SE(sdf0_se), .SI(sdf0_si), .QN(scan_mid));
  SDFHx2_ASAP7_75t_R      sdf1   (.CLK(sdf1_clk), .D(sdf1_d), .SE(sdf1_se), .SI(scan_mid), .QN(scan_out));
endmodule

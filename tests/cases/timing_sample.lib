library (jleak_SEQ_RVT_SS_150C_timing) {
  comment : "jleak: leakage from ngspice transistor-level runs of the kit's CDL netlists; pin capacitance from ngspice runs of the kit's extracted netlists; all the project's own runs (SS 0.63 V 150 C); 150 C extrapolates the kit's device models; timing (delay and transition tables) from ngspice runs of the kit's extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  nom_temperature : 150;
  nom_voltage : 0.63;
  default_operating_conditions : PVT_0P63V_150C;
  operating_conditions (PVT_0P63V_150C) {
    process : 1;
    temperature : 150;
    voltage : 0.63;
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    cell_leakage_power : 12821.3;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !QN)";
      value : 15048.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 9835.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 15642.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 14258.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 16376.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 8503.02;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 13675.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 9230.11;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("72.9977, 81.2469, 94.749, 117.425, 158.101, 237.141, 394.452", "74.8328, 83.0819, 96.584, 119.261, 159.936, 238.972, 396.29", "78.5426, 86.7921, 100.294, 122.97, 163.646, 242.684, 399.994", "85.5549, 93.8059, 107.309, 129.985, 170.66, 249.697, 407.015", "96.5837, 104.84, 118.347, 141.024, 181.699, 260.745, 418.041", "112.389, 120.651, 134.161, 156.834, 197.509, 276.552, 433.867", "135.077, 143.347, 156.86, 179.549, 220.225, 299.258, 456.567");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("30.856, 42.7695, 64.1426, 105.496, 189.649, 361.388, 709.933", "30.8272, 42.7695, 64.141, 105.49, 189.638, 361.4, 709.909", "30.8328, 42.7737, 64.1417, 105.495, 189.618, 361.428, 709.937", "30.8268, 42.7704, 64.1456, 105.492, 189.716, 361.415, 709.901", "30.8473, 42.7883, 64.1581, 105.51, 189.631, 361.446, 709.907", "30.8743, 42.8066, 64.1813, 105.53, 189.718, 361.454, 709.941", "30.9239, 42.8628, 64.2389, 105.586, 189.687, 361.403, 709.944");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("75.0319, 84.1301, 98.5638, 119.601, 153.966, 216.92, 340.098", "76.891, 85.988, 100.422, 121.46, 155.825, 218.779, 341.951", "80.6257, 89.7223, 104.157, 125.196, 159.562, 222.515, 345.683", "87.7123, 96.81, 111.248, 132.29, 166.658, 229.613, 352.785", "98.7984, 107.887, 122.322, 143.369, 177.742, 240.701, 363.882", "114.718, 123.791, 138.227, 159.292, 193.676, 256.647, 379.812", "137.668, 146.706, 161.124, 182.188, 216.588, 279.569, 402.754");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("34.4167, 44.7732, 61.1452, 90.4999, 148.109, 267.051, 512.727", "34.4263, 44.7744, 61.1541, 90.499, 148.097, 267.027, 512.757", "34.4389, 44.7894, 61.1523, 90.5039, 148.084, 266.995, 512.755", "34.4865, 44.8327, 61.1937, 90.5291, 148.094, 267.075, 512.706", "34.4965, 44.8748, 61.2134, 90.5558, 148.204, 267.136, 512.744", "34.5891, 44.955, 61.3095, 90.6291, 148.202, 267.03, 512.733", "34.7145, 45.0599, 61.3932, 90.7224, 148.187, 267.059, 512.784");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.4455;
      rise_capacitance : 0.445501;
      fall_capacitance : 0.445499;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.524077;
      rise_capacitance : 0.52528;
      fall_capacitance : 0.522875;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    cell_leakage_power : 10686.7;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !Q)";
      value : 10755;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * Q)";
      value : 11448.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !Q)";
      value : 11486;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * Q)";
      value : 8744.51;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !Q)";
      value : 11218.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * Q)";
      value : 10467.8;
      related_pg_pin : VDD;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("56.0945, 62.3116, 73.3448, 93.664, 133.263, 212.074, 369.452", "57.9299, 64.1472, 75.1806, 95.4993, 135.099, 213.909, 371.291", "61.6717, 67.8892, 78.9232, 99.2418, 138.839, 217.65, 375.032", "68.7253, 74.9453, 85.9777, 106.293, 145.889, 224.701, 382.08", "79.418, 85.6401, 96.6775, 116.988, 156.579, 235.392, 392.772", "94.5539, 100.789, 111.835, 132.144, 171.723, 250.528, 407.919", "115.785, 122.025, 133.08, 153.394, 192.969, 271.766, 429.141");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("21.457, 32.1341, 53.1594, 95.859, 182.552, 357.515, 708.698", "21.4528, 32.1237, 53.1613, 95.8609, 182.543, 357.483, 708.715", "21.4449, 32.1259, 53.1559, 95.8563, 182.569, 357.561, 708.707", "21.4476, 32.1202, 53.1572, 95.8562, 182.563, 357.507, 708.733", "21.4281, 32.1098, 53.1451, 95.8559, 182.578, 357.469, 708.728", "21.4558, 32.1068, 53.1388, 95.8523, 182.644, 357.5, 708.693", "21.4239, 32.0901, 53.135, 95.8567, 182.549, 357.471, 708.726");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("52.8084, 58.8699, 68.7443, 85.6392, 116.948, 178.553, 301.347", "54.6559, 60.719, 70.5924, 87.4874, 118.797, 180.402, 303.195", "58.3591, 64.4208, 74.2949, 91.1905, 122.499, 184.105, 306.905", "65.1723, 71.2304, 81.1067, 98.0068, 129.319, 190.926, 313.725", "75.9151, 81.9857, 91.8811, 108.797, 140.119, 201.731, 324.528", "91.516, 97.6378, 107.592, 124.56, 155.921, 217.548, 340.361", "114.052, 120.316, 130.408, 147.486, 178.897, 240.545, 363.37");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.1381, 28.0745, 43.0251, 72.5676, 132.862, 255.87, 504.368", "20.1507, 28.0911, 43.0157, 72.5668, 132.864, 255.853, 504.345", "20.1492, 28.0928, 43.0199, 72.5688, 132.862, 255.962, 504.346", "20.179, 28.0993, 43.033, 72.5778, 132.868, 255.82, 504.35", "20.3832, 28.2973, 43.1669, 72.6439, 132.902, 255.926, 504.393", "20.9211, 28.7518, 43.5106, 72.8839, 133.078, 255.937, 504.424", "22.201, 29.8793, 44.3958, 73.4594, 133.424, 256.065, 504.494");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("33.5133, 39.7968, 50.8744, 71.1793, 110.747, 189.522, 346.869", "35.0394, 41.32, 52.3991, 72.7056, 112.274, 191.049, 348.397", "37.6446, 43.9207, 55.002, 75.313, 114.886, 193.663, 351.013", "42.4628, 48.7428, 59.8303, 80.1543, 119.739, 198.524, 355.887", "50.4501, 56.921, 68.1807, 88.5823, 128.194, 206.995, 364.373", "62.3489, 69.1833, 80.7692, 101.402, 141.176, 220.016, 377.388", "79.3814, 86.9801, 99.2797, 120.366, 160.361, 239.433, 396.895");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("21.4014, 32.0509, 53.0852, 95.8161, 182.515, 357.465, 708.692", "21.4014, 32.0419, 53.0814, 95.8162, 182.522, 357.467, 708.713", "21.4312, 32.0538, 53.0867, 95.8209, 182.503, 357.48, 708.736", "21.6531, 32.2166, 53.1789, 95.8589, 182.526, 357.525, 708.696", "22.9326, 33.3594, 54.0207, 96.3669, 182.769, 357.612, 708.701", "25.3973, 35.6512, 55.8928, 97.6883, 183.553, 357.993, 708.88", "30.1642, 40.2694, 59.8144, 100.541, 185.353, 358.96, 709.436");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("40.8981, 46.9584, 56.9301, 73.7271, 105.017, 166.537, 273.444", "42.1212, 48.1814, 58.1543, 74.9531, 106.243, 167.766, 274.931", "44.2752, 50.3324, 60.3069, 77.1093, 108.403, 169.934, 277.564", "48.4385, 54.4894, 64.4716, 81.2868, 112.591, 174.137, 282.608", "55.454, 61.7291, 71.927, 88.8517, 120.202, 181.783, 291.666", "64.9834, 71.7081, 82.4428, 99.8351, 131.48, 193.175, 305.324", "77.7133, 85.1145, 96.6674, 114.742, 146.774, 208.744, 324.349");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.0699, 28.1159, 43.0093, 72.5581, 132.767, 255.763, 504.68", "20.0789, 28.1164, 43.0092, 72.5568, 132.767, 255.758, 504.7", "20.0899, 28.1419, 43.0176, 72.56, 132.768, 255.78, 504.703", "20.2024, 28.2387, 43.072, 72.5862, 132.776, 255.836, 504.605", "21.6634, 29.5572, 44.1231, 73.2756, 133.12, 255.979, 504.66", "24.2348, 32.1929, 46.6183, 75.3414, 134.539, 256.663, 505.064", "28.2774, 36.3384, 50.5361, 78.6203, 136.918, 258.208, 505.959");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.444336;
      rise_capacitance : 0.444337;
      fall_capacitance : 0.444335;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.515085;
      rise_capacitance : 0.516383;
      fall_capacitance : 0.513787;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    cell_leakage_power : 18483.7;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !ENA * !SE * !GCLK)";
      value : 13828.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * SE * !GCLK)";
      value : 14037.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * !SE * !GCLK)";
      value : 14111.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * SE * !GCLK)";
      value : 12311.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * !GCLK)";
      value : 16766.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * GCLK)";
      value : 22556.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * !GCLK)";
      value : 20739.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * GCLK)";
      value : 23092.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * !GCLK)";
      value : 20813.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * GCLK)";
      value : 23166.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * !GCLK)";
      value : 19013.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * GCLK)";
      value : 21366.6;
      related_pg_pin : VDD;
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      state_function : "CLK & IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.1103, 25.3834, 35.4136, 55.1621, 94.5007, 173.09, 330.236", "21.7082, 26.9959, 37.0574, 56.8322, 96.1875, 174.785, 331.93", "24.7869, 30.0937, 40.1959, 60.0138, 99.3996, 178.011, 335.169", "29.0261, 34.5473, 44.7682, 64.6213, 104.037, 182.668, 339.839", "34.8223, 40.3147, 50.6833, 70.9098, 110.356, 189.002, 346.171", "43.0361, 48.6464, 59.0299, 79.1993, 119.039, 197.833, 355.015", "54.2725, 60.3003, 70.9183, 91.2841, 131.26, 210.409, 367.83");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("16.9027, 27.6314, 49.3108, 92.9607, 180.556, 355.959, 706.615", "16.9494, 27.6595, 49.3301, 92.9748, 180.566, 355.929, 706.631", "17.1785, 27.7898, 49.3883, 93.0061, 180.584, 355.955, 706.628", "18.1017, 28.5643, 49.9575, 93.3257, 180.625, 355.984, 706.621", "18.9814, 29.365, 50.7406, 93.9592, 181.193, 356.131, 706.614", "20.9877, 30.8386, 51.6815, 94.8192, 181.843, 356.755, 707.012", "24.7869, 34.0825, 54.1235, 96.3852, 183.183, 357.78, 707.769");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("19.6088, 23.8035, 31.6794, 47.1049, 77.7951, 138.992, 243.919", "21.1451, 25.3564, 33.2505, 48.6901, 79.3869, 140.591, 245.815", "24.3524, 28.5897, 36.5164, 51.9817, 82.6961, 143.916, 249.655", "29.1183, 33.5616, 41.6124, 57.095, 87.8191, 149.057, 255.66", "35.1646, 39.7724, 48.0384, 63.8275, 94.6246, 155.861, 263.938", "43.1607, 48.067, 56.5568, 72.4182, 103.479, 164.957, 275.459", "53.6653, 59.0909, 68.0912, 84.3289, 115.615, 177.338, 291.837");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.6543, 20.2459, 35.5918, 66.56, 128.834, 253.644, 503.31", "12.6839, 20.2671, 35.5977, 66.558, 128.834, 253.637, 503.338", "12.8177, 20.3356, 35.6231, 66.5628, 128.832, 253.625, 503.329", "13.9487, 21.2334, 36.2245, 66.8644, 128.874, 253.64, 503.284", "15.2901, 22.4911, 37.376, 67.7112, 129.472, 253.959, 503.367", "17.4643, 24.3941, 38.8225, 68.8705, 130.35, 254.538, 503.972", "20.8922, 27.6763, 41.6686, 71.0603, 131.954, 255.785, 504.791");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 1.99722;
      rise_capacitance : 1.99689;
      fall_capacitance : 1.99754;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.397435;
      rise_capacitance : 0.397444;
      fall_capacitance : 0.397425;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.393969;
      rise_capacitance : 0.393566;
      fall_capacitance : 0.394373;
    }
    statetable ("CLK ENA SE", IQ) {
      table : "L L L : - : L ,                 L L H : - : H ,                L H L : - : H ,                L H H : - : H ,                H - - : - : N ";
    }
  }
}

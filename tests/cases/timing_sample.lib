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
          values ("72.7218, 80.9294, 94.4513, 117.161, 157.807, 236.827, 394.117", "74.1876, 82.39, 95.9085, 118.602, 159.268, 238.274, 395.575", "77.1368, 85.4182, 98.9131, 121.611, 162.317, 241.286, 398.571", "83.2333, 91.4801, 104.989, 127.681, 168.337, 247.352, 404.646", "93.9578, 102.208, 115.727, 138.428, 179.095, 258.142, 415.411", "110.559, 118.767, 132.244, 154.933, 195.599, 274.633, 431.905", "134.103, 142.546, 156.173, 178.761, 219.27, 298.25, 455.523");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("31.6368, 43.4365, 64.5336, 106.046, 189.698, 361.565, 709.949", "31.5957, 43.645, 64.6452, 106.107, 189.735, 361.554, 709.941", "31.5316, 43.5493, 64.5442, 105.799, 189.834, 361.435, 709.916", "31.4434, 43.2372, 64.7769, 105.839, 189.721, 361.512, 709.92", "31.1217, 43.045, 64.4925, 105.858, 189.875, 361.451, 709.931", "31.5083, 43.3679, 64.4033, 105.944, 189.739, 361.541, 709.95", "34.9805, 45.2733, 65.9669, 106.332, 189.908, 361.459, 709.887");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("74.6449, 83.7226, 98.1181, 119.239, 153.666, 216.59, 339.725", "76.0944, 85.2213, 99.6052, 120.733, 155.159, 218.068, 341.219", "79.1275, 88.2596, 102.647, 123.751, 158.168, 221.102, 344.24", "85.2009, 94.2797, 108.686, 129.811, 164.2, 227.131, 350.279", "95.8742, 104.974, 119.351, 140.488, 174.892, 237.829, 360.994", "112.132, 121.182, 135.586, 156.657, 191.053, 254.011, 377.167", "135.822, 144.95, 159.21, 180.424, 214.844, 277.782, 400.936");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("34.9537, 45.4044, 61.9573, 91.0083, 148.36, 267.116, 512.773", "35.1059, 45.6418, 61.8231, 91.0445, 148.337, 267.174, 512.796", "34.9714, 45.7163, 61.7133, 90.9096, 148.34, 267.226, 512.802", "34.8377, 45.3767, 61.6434, 91.0383, 148.296, 267.228, 512.794", "34.7869, 45.1702, 61.9435, 91.0384, 148.542, 267.188, 512.742", "34.791, 45.4867, 61.7405, 90.8969, 148.602, 267.271, 512.793", "37.6723, 47.2907, 63.058, 91.3995, 148.858, 267.357, 512.805");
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
          values ("55.802, 62.0704, 73.113, 93.3797, 132.963, 211.786, 369.125", "57.2715, 63.5636, 74.5168, 94.8356, 134.417, 213.249, 370.592", "60.3364, 66.5591, 77.577, 97.8795, 137.481, 216.274, 373.634", "66.4264, 72.6517, 83.6807, 103.99, 143.596, 222.389, 379.743", "76.8445, 83.0681, 94.1176, 114.433, 154.022, 232.84, 390.211", "93.1985, 99.5947, 110.488, 130.746, 170.301, 249.113, 406.447", "115.452, 121.818, 132.846, 153.202, 192.595, 271.266, 428.617");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("22.1842, 32.5508, 53.3558, 96.2402, 182.768, 357.519, 708.708", "21.922, 32.6463, 53.6167, 96.2854, 182.733, 357.548, 708.729", "21.8966, 32.3128, 53.7432, 96.1185, 182.601, 357.539, 708.75", "21.7291, 32.5265, 53.3686, 96.1689, 182.66, 357.491, 708.732", "21.659, 32.3863, 53.3476, 96.0893, 182.698, 357.574, 708.746", "23.8826, 33.8424, 53.9458, 96.2287, 182.658, 357.521, 708.707", "25.8274, 35.4375, 55.6011, 96.6388, 182.81, 357.553, 708.665");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("52.4451, 58.5051, 68.3811, 85.3201, 116.602, 178.217, 300.982", "53.9277, 59.9873, 69.8745, 86.8107, 118.084, 179.7, 302.46", "56.9185, 62.9894, 72.8959, 89.7922, 121.091, 182.692, 305.483", "62.8544, 68.9211, 78.8117, 95.7339, 127.035, 188.642, 311.418", "73.2778, 79.3313, 89.2213, 106.158, 137.455, 199.09, 321.856", "89.0232, 95.2931, 105.319, 122.271, 153.601, 215.224, 338.008", "111.695, 118.342, 128.6, 145.871, 177.182, 238.733, 361.521");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.8315, 28.813, 43.3527, 72.9497, 133.016, 255.905, 504.445", "21.0511, 28.3297, 43.2935, 72.8098, 133.045, 255.91, 504.443", "20.8949, 28.7185, 43.5922, 73.0467, 132.966, 255.883, 504.393", "20.5125, 28.4982, 43.3857, 72.8491, 132.995, 255.882, 504.452", "20.4237, 28.4813, 43.2922, 73.0684, 133.176, 256.018, 504.393", "23.9887, 29.973, 44.5944, 73.3033, 133.272, 255.984, 504.467", "25.4786, 33.3508, 47.3619, 75.4434, 133.882, 256.132, 504.379");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("33.1961, 39.4862, 50.5588, 70.8893, 110.425, 189.199, 346.544", "34.5631, 40.8539, 51.9522, 72.2569, 111.806, 190.591, 347.93", "36.8596, 43.1572, 54.2195, 74.5353, 114.116, 192.883, 350.226", "41.094, 47.3601, 58.4342, 78.7588, 118.338, 197.136, 354.463", "48.8756, 55.193, 66.2896, 86.6367, 126.226, 205.02, 362.387", "60.543, 67.5254, 79.244, 99.6882, 139.251, 218.061, 375.402", "77.8013, 85.4948, 98.0359, 119.079, 158.795, 237.652, 395.009");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("21.5515, 32.4692, 53.4086, 95.9323, 182.514, 357.567, 708.746", "21.5631, 32.3117, 53.2625, 96.0416, 182.58, 357.577, 708.753", "21.714, 32.143, 53.1656, 95.9252, 182.705, 357.513, 708.721", "21.5537, 32.1845, 53.3091, 95.9401, 182.703, 357.564, 708.724", "23.1668, 33.3734, 53.9012, 96.3092, 182.654, 357.573, 708.76", "29.3226, 38.102, 56.4808, 97.7956, 183.42, 357.712, 708.754", "33.17, 43.6176, 61.4438, 101.007, 185.467, 358.654, 709.197");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("40.5617, 46.6334, 56.6076, 73.4436, 104.717, 166.231, 273.151", "41.6529, 47.715, 57.6913, 74.5375, 105.819, 167.315, 274.539", "43.4515, 49.5156, 59.4955, 76.3135, 107.607, 169.129, 276.892", "46.9145, 52.962, 62.9432, 79.7791, 111.065, 172.636, 281.344", "53.6784, 59.7539, 69.7756, 86.6338, 117.971, 179.527, 289.913", "63.4194, 70.2267, 80.9561, 98.214, 129.627, 191.241, 304.255", "76.6862, 84.0767, 95.7343, 113.988, 145.778, 207.654, 324.283");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.4557, 28.4488, 43.3523, 72.8533, 132.877, 255.804, 504.7", "20.5856, 28.4458, 43.2842, 72.7916, 133.045, 255.871, 504.685", "20.3457, 28.4326, 43.4624, 72.7021, 133.142, 255.952, 504.681", "20.2433, 28.3133, 43.1542, 72.9162, 133.047, 255.962, 504.702", "21.5738, 29.2787, 43.9264, 73.0504, 133.231, 255.952, 504.67", "28.6312, 34.0649, 47.0325, 75.4011, 134.529, 256.481, 504.796", "31.7163, 40.2272, 52.5654, 79.1265, 137.217, 257.996, 505.464");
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
          values ("19.7476, 25.016, 35.0423, 54.7987, 94.1421, 172.728, 329.86", "21.0325, 26.3157, 36.3741, 56.1269, 95.4849, 174.094, 331.215", "23.7275, 29.0124, 39.1051, 58.9392, 98.3176, 176.938, 334.06", "28.4334, 33.7599, 43.8725, 63.7238, 103.133, 181.769, 338.928", "34.6918, 40.0684, 50.3915, 70.2978, 109.709, 188.375, 345.519", "43.0556, 49.2523, 59.4132, 79.4379, 119.115, 197.739, 354.893", "54.4866, 60.9378, 71.8101, 91.984, 131.751, 210.828, 367.969");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("16.9429, 27.7149, 49.457, 93.0929, 180.769, 355.937, 706.615", "17, 27.8147, 49.4064, 93.0435, 180.727, 355.989, 706.615", "17.0736, 27.7814, 49.4392, 93.0587, 180.694, 356.021, 706.626", "17.9772, 28.374, 49.7277, 93.3586, 180.658, 355.996, 706.666", "20.3886, 30.1999, 51.1037, 93.9263, 181.176, 355.984, 706.659", "24.1061, 32.9904, 53.4116, 95.2773, 181.751, 356.537, 706.759", "28.9123, 37.992, 56.6636, 98.0447, 183.434, 357.543, 707.478");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("19.2071, 23.3957, 31.264, 46.6998, 77.3874, 138.588, 243.525", "20.4009, 24.6017, 32.4912, 47.9302, 78.6247, 139.838, 245.105", "23.1112, 27.3357, 35.2532, 50.7218, 81.4275, 142.65, 248.529", "28.1681, 32.4446, 40.3988, 55.8933, 86.6216, 147.881, 254.799", "34.7383, 39.2856, 47.537, 63.0749, 93.7835, 155.039, 263.735", "43.031, 48.375, 56.8241, 72.6536, 103.627, 164.843, 276.379", "53.6852, 59.2523, 68.7232, 84.8354, 116.028, 177.72, 293.343");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.7642, 20.2893, 35.659, 66.6782, 128.991, 253.796, 503.37", "12.7582, 20.4084, 35.6926, 66.9103, 129.119, 253.719, 503.389", "12.8055, 20.3498, 35.7783, 66.6525, 129.16, 253.769, 503.391", "13.916, 20.9303, 36.0136, 66.7987, 129.103, 253.694, 503.363", "16.2822, 23.4138, 37.6378, 67.6315, 129.329, 253.766, 503.319", "20.8293, 26.048, 40.6575, 69.5985, 130.493, 254.471, 503.749", "26.0884, 31.4559, 44.607, 72.9015, 132.585, 255.506, 504.497");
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

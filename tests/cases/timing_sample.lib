library (jleak_SEQ_RVT_SS_150C_timing) {
  comment : "jleak: leakage from ngspice transistor-level runs of the kit's CDL netlists; pin capacitance from ngspice runs of the kit's extracted netlists; all the project's own runs (SS 0.63 V 150 C); 150 C extrapolates the kit's device models; timing (delay and transition tables; no constraint arcs) from ngspice runs of the kit's extracted netlists, input edges shaped as the kit's driver waveforms";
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
          values ("72.9831, 81.2291, 94.7154, 117.393, 158.07, 237.11, 394.421", "74.8175, 83.0634, 96.5499, 119.228, 159.904, 238.94, 396.258", "78.5274, 86.7735, 100.26, 122.938, 163.614, 242.652, 399.962", "85.5393, 93.7869, 107.275, 129.952, 170.628, 249.665, 406.983", "96.5671, 104.821, 118.312, 140.99, 181.667, 260.713, 418.009", "112.372, 120.632, 134.127, 156.802, 197.477, 276.517, 433.836", "135.062, 143.329, 156.829, 179.519, 220.196, 299.229, 456.538");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("30.8439, 42.7431, 64.1211, 105.478, 189.637, 361.389, 709.936", "30.8161, 42.7451, 64.1208, 105.473, 189.627, 361.402, 709.912", "30.8205, 42.7567, 64.1205, 105.475, 189.606, 361.429, 709.941", "30.8149, 42.7456, 64.1243, 105.475, 189.704, 361.415, 709.902", "30.8378, 42.7646, 64.1386, 105.492, 189.62, 361.446, 709.91", "30.867, 42.7836, 64.1634, 105.513, 189.706, 361.456, 709.945", "30.9141, 42.8401, 64.2206, 105.571, 189.677, 361.405, 709.945");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("74.9054, 83.9996, 98.4295, 119.466, 153.831, 216.784, 339.962", "76.7639, 85.8575, 100.288, 121.325, 155.689, 218.643, 341.816", "80.5001, 89.5929, 104.024, 125.062, 159.427, 222.381, 345.548", "87.5922, 96.6858, 111.121, 132.162, 166.529, 229.484, 352.655", "98.6943, 107.778, 122.211, 143.257, 177.629, 240.588, 363.769", "114.642, 123.712, 138.146, 159.21, 193.593, 256.562, 379.729", "137.628, 146.665, 161.083, 182.146, 216.546, 279.527, 402.712");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("34.3753, 44.7361, 61.1181, 90.4832, 148.099, 267.048, 512.724", "34.3792, 44.7397, 61.1305, 90.4843, 148.094, 267.027, 512.755", "34.3928, 44.7523, 61.1252, 90.4878, 148.077, 266.993, 512.756", "34.445, 44.7981, 61.1673, 90.5126, 148.088, 267.07, 512.707", "34.4653, 44.8464, 61.1909, 90.5395, 148.201, 267.135, 512.742", "34.5608, 44.9373, 61.2931, 90.6128, 148.16, 267.028, 512.731", "34.6951, 45.0443, 61.3818, 90.7172, 148.184, 267.059, 512.784");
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
      rise_capacitance : 0.525279;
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
          values ("56.0888, 62.3068, 73.3394, 93.6589, 133.258, 212.069, 369.447", "57.9251, 64.1427, 75.1746, 95.4944, 135.094, 213.905, 371.286", "61.6665, 67.8842, 78.9182, 99.2369, 138.835, 217.645, 375.027", "68.7217, 74.9409, 85.9732, 106.289, 145.885, 224.696, 382.076", "79.416, 85.638, 96.6749, 116.986, 156.577, 235.39, 392.77", "94.5534, 100.789, 111.835, 132.144, 171.723, 250.529, 407.919", "115.788, 122.028, 133.083, 153.397, 192.973, 271.769, 429.145");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("21.4583, 32.1342, 53.1598, 95.8579, 182.553, 357.515, 708.7", "21.4507, 32.1237, 53.1573, 95.8621, 182.549, 357.484, 708.715", "21.4441, 32.1316, 53.156, 95.8564, 182.57, 357.561, 708.707", "21.4664, 32.1196, 53.157, 95.8562, 182.589, 357.507, 708.735", "21.4275, 32.1097, 53.1452, 95.8558, 182.578, 357.469, 708.732", "21.4547, 32.1065, 53.1389, 95.8519, 182.646, 357.5, 708.694", "21.4234, 32.0893, 53.1366, 95.857, 182.554, 357.47, 708.727");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("52.5415, 58.606, 68.4795, 85.3753, 116.684, 178.289, 301.085", "54.39, 60.4549, 70.3282, 87.224, 118.533, 180.138, 302.932", "58.0924, 64.1561, 74.0302, 90.9267, 122.235, 183.841, 306.643", "64.8994, 70.961, 80.8376, 97.7385, 129.051, 190.657, 313.458", "75.626, 81.7004, 91.5973, 108.515, 139.837, 201.449, 324.248", "91.1947, 97.322, 107.279, 124.25, 155.611, 217.238, 340.053", "113.677, 119.95, 130.05, 147.132, 178.545, 240.192, 363.017");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.1437, 28.0906, 43.0243, 72.5719, 132.866, 255.88, 504.374", "20.146, 28.0927, 43.0214, 72.571, 132.865, 255.842, 504.343", "20.15, 28.0853, 43.0247, 72.5716, 132.865, 255.961, 504.349", "20.1885, 28.1089, 43.0389, 72.5814, 132.869, 255.823, 504.352", "20.3986, 28.3013, 43.1753, 72.6565, 132.91, 255.926, 504.388", "20.9516, 28.7866, 43.5319, 72.8975, 133.065, 255.932, 504.43", "22.2733, 29.9329, 44.4385, 73.4904, 133.441, 256.082, 504.495");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("33.6406, 39.9215, 51.0004, 71.3071, 110.875, 189.65, 347.002", "35.1864, 41.4653, 52.5452, 72.8531, 112.421, 191.196, 348.549", "37.8114, 44.0857, 55.1673, 75.4796, 115.053, 193.83, 351.184", "42.6427, 48.9202, 60.0077, 80.333, 119.917, 198.703, 356.069", "50.6459, 57.1129, 68.3722, 88.7737, 128.384, 207.184, 364.565", "62.5433, 69.3718, 80.9562, 101.589, 141.362, 220.201, 377.576", "79.5093, 87.1004, 99.3976, 120.485, 160.48, 239.552, 397.014");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("21.3988, 32.0482, 53.0817, 95.8158, 182.519, 357.466, 708.696", "21.4015, 32.043, 53.081, 95.8157, 182.529, 357.467, 708.716", "21.4173, 32.0512, 53.0914, 95.8217, 182.506, 357.48, 708.735", "21.6527, 32.2083, 53.173, 95.8532, 182.536, 357.526, 708.695", "22.9039, 33.3391, 54.0089, 96.3588, 182.771, 357.613, 708.704", "25.3612, 35.627, 55.8664, 97.6731, 183.538, 357.988, 708.877", "30.1304, 40.2372, 59.7876, 100.522, 185.345, 358.955, 709.436");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("40.9027, 46.9604, 56.9324, 73.7308, 105.021, 166.63, 289.433", "42.1269, 48.1847, 58.1575, 74.9576, 106.248, 167.858, 290.659", "44.2813, 50.3361, 60.3106, 77.1146, 108.408, 170.02, 292.818", "48.4447, 54.4932, 64.4753, 81.2917, 112.596, 174.215, 297.017", "55.4596, 61.7321, 71.93, 88.8559, 120.207, 181.846, 304.663", "64.9878, 71.7091, 82.444, 99.8375, 131.482, 193.218, 316.052", "77.7157, 85.1128, 96.6661, 114.742, 146.774, 208.763, 331.792");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.0657, 28.1126, 43.0121, 72.5577, 132.769, 255.758, 504.392", "20.0746, 28.1138, 43.0082, 72.5564, 132.768, 255.752, 504.374", "20.086, 28.1394, 43.0145, 72.5596, 132.77, 255.775, 504.336", "20.198, 28.2301, 43.0706, 72.5857, 132.777, 255.832, 504.402", "21.6587, 29.5543, 44.1216, 73.2749, 133.121, 255.977, 504.393", "24.2289, 32.1893, 46.6162, 75.3404, 134.539, 256.658, 504.748", "28.2702, 36.3352, 50.5337, 78.6201, 136.919, 258.206, 505.58");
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
      rise_capacitance : 0.516382;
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
        timing_type : combinational_fall;
        when : "(ENA) + (!ENA * SE)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("19.6066, 23.8033, 31.6793, 47.1049, 77.7952, 139.102, 261.686", "21.1452, 25.3564, 33.2503, 48.6901, 79.3878, 140.697, 263.283", "24.3525, 28.5898, 36.5154, 51.9819, 82.6963, 144.016, 266.607", "29.1183, 33.5617, 41.6125, 57.0946, 87.8193, 149.147, 271.743", "35.1654, 39.7732, 48.0393, 63.8283, 94.6255, 155.936, 278.523", "43.1601, 48.0671, 56.5575, 72.4185, 103.48, 165.008, 287.564", "53.6654, 59.0909, 68.0912, 84.3292, 115.615, 177.362, 300.25");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.6734, 20.2452, 35.5927, 66.5571, 128.834, 253.639, 503.278", "12.6839, 20.2745, 35.5975, 66.5581, 128.834, 253.638, 503.277", "12.8177, 20.3366, 35.6234, 66.563, 128.832, 253.627, 503.305", "13.9487, 21.2334, 36.2233, 66.8646, 128.874, 253.638, 503.282", "15.2799, 22.4912, 37.3757, 67.7112, 129.473, 253.956, 503.332", "17.4683, 24.4021, 38.8325, 68.8704, 130.35, 254.536, 503.806", "20.8865, 27.6762, 41.6688, 71.0605, 131.954, 255.781, 504.599");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(!ENA * !SE)";
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("19.8684, 24.1719, 32.2306, 47.8055, 78.5028, 139.786, 262.361", "21.4039, 25.7215, 33.801, 49.3939, 80.0974, 141.384, 263.961", "24.6171, 28.9607, 37.0743, 52.6948, 83.4173, 144.713, 267.296", "29.4473, 34.0105, 42.2116, 57.839, 88.5719, 149.875, 272.462", "35.5937, 40.3522, 48.7884, 64.5863, 95.3383, 156.64, 279.227", "43.8177, 48.9293, 57.5471, 73.3531, 104.243, 165.65, 288.234", "54.9227, 60.5542, 69.3451, 85.0851, 115.907, 177.346, 300.087");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.9204, 20.622, 35.9673, 66.8202, 128.887, 253.37, 502.884", "12.9658, 20.6365, 35.9889, 66.8356, 128.891, 253.389, 502.879", "13.0909, 20.7082, 36.0137, 66.8361, 128.893, 253.382, 502.915", "14.2562, 21.614, 36.593, 67.102, 128.907, 253.378, 502.876", "15.7458, 22.9611, 37.6713, 67.8107, 129.326, 253.56, 502.947", "18.2128, 25.0194, 39.1004, 68.7354, 129.844, 253.844, 503.162", "22.0048, 28.1072, 41.2423, 69.813, 130.169, 254.072, 503.348");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.1062, 25.3785, 35.408, 55.1552, 94.4936, 173.083, 330.231", "21.704, 26.991, 37.0517, 56.8258, 96.1804, 174.777, 331.924", "24.783, 30.089, 40.1904, 60.0076, 99.3927, 178.004, 335.164", "29.023, 34.5429, 44.7632, 64.6158, 104.03, 182.662, 339.834", "34.8183, 40.31, 50.6778, 70.9035, 110.35, 188.995, 346.165", "43.0323, 48.6421, 59.0251, 79.194, 119.034, 197.828, 355.01", "54.2685, 60.296, 70.9137, 91.2793, 131.255, 210.404, 367.826");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("16.9003, 27.6271, 49.3037, 92.9576, 180.553, 355.958, 706.614", "16.9459, 27.6559, 49.3266, 92.9719, 180.56, 355.927, 706.63", "17.1749, 27.7862, 49.3848, 93.003, 180.581, 355.953, 706.627", "18.0981, 28.5612, 49.9538, 93.3233, 180.623, 355.982, 706.62", "18.9776, 29.3614, 50.7374, 93.9565, 181.191, 356.13, 706.613", "20.9848, 30.8358, 51.679, 94.8171, 181.848, 356.753, 707.012", "24.7877, 34.081, 54.122, 96.3842, 183.182, 357.78, 707.769");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("19.8684, 24.1719, 32.2306, 47.8055, 78.5028, 139.786, 262.361", "21.4039, 25.7215, 33.801, 49.3939, 80.0974, 141.384, 263.961", "24.6171, 28.9607, 37.0743, 52.6948, 83.4173, 144.713, 267.296", "29.4473, 34.0105, 42.2116, 57.839, 88.5719, 149.875, 272.462", "35.5937, 40.3522, 48.7884, 64.5863, 95.3383, 156.64, 279.227", "43.8177, 48.9293, 57.5471, 73.3531, 104.243, 165.65, 288.234", "54.9227, 60.5542, 69.3451, 85.0851, 115.907, 177.362, 300.25");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.9204, 20.622, 35.9673, 66.8202, 128.887, 253.639, 503.278", "12.9658, 20.6365, 35.9889, 66.8356, 128.891, 253.638, 503.277", "13.0909, 20.7082, 36.0137, 66.8361, 128.893, 253.627, 503.305", "14.2562, 21.614, 36.593, 67.102, 128.907, 253.638, 503.282", "15.7458, 22.9611, 37.6713, 67.8107, 129.473, 253.956, 503.332", "18.2128, 25.0194, 39.1004, 68.8704, 130.35, 254.536, 503.806", "22.0048, 28.1072, 41.6688, 71.0605, 131.954, 255.781, 504.599");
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
      capacitance : 0.39397;
      rise_capacitance : 0.393566;
      fall_capacitance : 0.394373;
    }
    statetable ("CLK ENA SE", IQ) {
      table : "L L L : - : L ,                 L L H : - : H ,                L H L : - : H ,                L H H : - : H ,                H - - : - : N ";
    }
  }
}

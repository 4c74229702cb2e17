library (jleak_SEQ_RVT_SS_150C_timing) {
  comment : "jleak: leakage from ngspice transistor-level runs of the kit's CDL netlists; pin capacitance from ngspice runs of the kit's extracted netlists; all the project's own runs (SS 0.63 V 150 C); 150 C extrapolates the kit's device models; timing (delay, transition and constraint tables) from ngspice runs of the kit's extracted netlists, input edges shaped as the kit's driver waveforms";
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
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("56.0205, 56.4453, 57.3242, 60.625, 80, 160, 320");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("31.8945, 31.6211, 34.3555, 42.5781, 80, 160, 320");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("39.8047, 40.4297, 41.7383, 47.3047, 80, 160, 320");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("42.1777, 42.4316, 42.5586, 47.7344, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.524077;
      rise_capacitance : 0.525279;
      fall_capacitance : 0.522875;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("-5.18799, -4.27246, -2.03247, 1.00098, 5.08423, 11.1084, 20.7214", "-6.62231, -5.49316, -3.479, -0.256348, 3.66211, 10.0708, 19.1406", "-9.0332, -7.88574, -5.61523, -2.41699, 1.58691, 7.88574, 17.0898", "-12.7625, -11.5356, -9.39941, -5.85938, -1.70898, 4.39453, 13.6475", "-18.2434, -16.7847, -14.2822, -10.9375, -6.25, 0, 8.88672", "-26.1841, -24.5728, -21.9971, -18.0176, -13.1836, -6.73828, 2.53906", "-38.9267, -37.384, -34.3323, -30.3101, -24.9512, -18.1641, -8.54492");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("18.0542, 19.6533, 22.583, 28.5278, 38.2812, 52.3682, 72.081", "15.8081, 18.457, 21.3379, 26.6602, 36.9263, 51.5625, 70.8801", "14.2273, 16.0034, 19.2871, 24.707, 34.9121, 49.8047, 69.4275", "13.0127, 14.3555, 17.1875, 23.4375, 33.4961, 48.3398, 68.0786", "12.262, 14.6484, 16.8213, 22.9004, 33.5938, 48.8281, 68.1885", "12.6953, 13.6963, 15.3564, 23.291, 34.668, 51.123, 71.4844", "16.5771, 15.5518, 17.7002, 27.2949, 37.085, 56.4453, 78.3691");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("16.1865, 14.9536, 12.8723, 7.75757, 2.69165, -4.36401, -14.653", "18.3716, 16.4795, 14.1479, 9.22852, 4.27246, -2.81982, -13.1592", "20.5505, 18.5547, 16.6016, 11.5479, 6.34766, -0.830078, -10.9863", "24.2737, 22.5586, 20.4102, 15.2344, 9.91211, 3.07617, -7.4585", "32.2998, 30.2124, 26.9775, 22.2168, 16.0156, 8.30078, -2.22168", "43.2434, 41.4917, 38.1836, 32.0801, 24.9023, 15.9668, 4.88281", "59.3521, 57.5714, 54.7791, 48.4009, 39.8193, 29.8828, 17.5781");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("5.81055, 2.7771, 0.67749, -5.75562, -18.5425, -34.9121, -57.724", "6.19507, 3.73535, 0.927734, -4.61426, -17.395, -33.4351, -56.3751", "7.22656, 5.79834, 2.92969, -2.68555, -14.917, -31.543, -54.6265", "12.0117, 10.2539, 6.44531, 0.585938, -11.9629, -28.5645, -51.8921", "18.2434, 16.1743, 12.6953, 6.49414, -5.46875, -22.9492, -47.6807", "28.9612, 26.9897, 24.0723, 15.8203, 4.39453, -14.502, -40.4297", "40.9988, 38.4308, 34.79, 28.0884, 16.2354, -2.92969, -31.25");
        }
      }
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("26.3574, 27.2168, 30.6641, 40, 80, 160, 320");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("33.8721, 34.8242, 37.6367, 45.5859, 80, 160, 320");
        }
      }
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.515085;
      rise_capacitance : 0.516382;
      fall_capacitance : 0.513787;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("2.90527, 4.27246, 7.00073, 12.7625, 22.7295, 36.1023, 51.3596", "1.70898, 3.07617, 5.56641, 11.2793, 21.3623, 34.2407, 49.646", "-0.45166, 0.927734, 3.41797, 9.13086, 19.043, 31.958, 47.4548", "-5.00488, -3.58887, -0.537109, 4.98047, 15.0391, 28.125, 44.1162", "-13.7573, -11.9019, -9.2041, -3.07617, 7.8125, 21.9727, 38.4521", "-26.5808, -24.9756, -21.9971, -16.2598, -4.88281, 10.1074, 28.9063", "-45.8832, -44.2627, -41.3513, -35.2295, -24.4385, -8.98438, 10.9863");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("-18.6768, -17.5171, -15.8081, -14.0137, -12.262, -9.91821, -7.69653", "-19.8669, -18.6768, -17.1631, -15.3809, -13.4277, -11.2793, -8.97217", "-21.6797, -20.6421, -18.7988, -16.9189, -14.917, -12.8662, -10.5286", "-24.7742, -23.8403, -22.29, -19.9219, -17.4316, -14.9414, -13.0127", "-31.4026, -30.2124, -28.2471, -25.293, -21.875, -19.043, -16.5771", "-39.6729, -38.269, -36.1084, -32.959, -28.8086, -24.9023, -21.4844", "-51.3596, -50.0946, -47.76, -43.6401, -38.623, -33.7891, -29.541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("-1.0376, -2.34985, -4.96826, -10.26, -20.0378, -32.5317, -47.2153", "-0.213623, -1.09863, -3.71094, -9.48486, -18.6157, -30.6152, -45.9076", "2.48413, 1.15967, -1.46484, -6.98242, -16.5039, -28.6377, -43.9453", "7.25708, 5.3833, 2.68555, -2.92969, -12.9883, -25.0488, -40.625", "16.1499, 14.3433, 10.791, 5.46875, -5.07813, -19.043, -36.0596", "29.3579, 27.3926, 24.9023, 18.457, 7.8125, -7.76367, -27.1484", "47.9553, 46.9543, 43.4875, 37.7686, 26.8311, 10.5469, -9.52148");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("19.5068, 18.3716, 16.7114, 15.2649, 15.8508, 21.4233, 35.6705", "20.7214, 19.5557, 17.8589, 16.1499, 17.395, 21.7529, 35.141", "22.583, 21.3379, 19.7754, 17.9932, 18.4082, 23.6572, 36.9263", "25.7751, 24.6094, 23.0957, 20.8008, 20.166, 25.0488, 33.0078", "32.5989, 31.1279, 29.1992, 26.3184, 23.8281, 24.9023, 31.6162", "40.863, 39.8804, 37.7686, 33.8379, 29.7852, 27.6855, 29.1016", "52.9877, 51.59, 48.9807, 44.9097, 39.8193, 34.7656, 32.7148");
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}

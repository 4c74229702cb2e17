library (jleak_SEQ_RVT_SS_150C_timing) {
  comment : "jleak: leakage from ngspice transistor-level runs of the kit's CDL netlists; pin capacitance from ngspice runs of the kit's extracted netlists; all the project's own runs (SS 0.63 V 150 C); 150 C extrapolates the kit's device models; timing (delay, transition and constraint tables, the constraints by the bisection search) from ngspice runs of the kit's extracted netlists, input edges shaped as the kit's driver waveforms";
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
          values ("56.0205, 56.4453, 57.3242, 60.1953, 80, 160, 320");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("32.6855, 32.4219, 34.3555, 42.5781, 80, 160, 320");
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
          values ("42.9688, 42.832, 42.9688, 47.7344, 80, 160, 320");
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
          values ("-5.18799, -4.05884, -2.03247, 1.00098, 5.3833, 11.5051, 20.5734", "-6.62231, -5.49316, -3.479, -0.256348, 3.96729, 10.0708, 19.2902", "-8.80737, -7.65381, -5.61523, -2.41699, 1.9043, 7.88574, 17.0898", "-12.5122, -11.2793, -9.13086, -5.85938, -1.36719, 4.83398, 13.8062", "-17.6453, -16.4795, -14.2822, -10.5957, -5.85938, 0, 9.05762", "-25.7874, -24.1699, -21.582, -18.0176, -13.1836, -6.44531, 2.73438", "-37.8906, -36.6364, -34.0271, -29.9927, -24.9512, -17.9688, -8.30078");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("18.2617, 19.6533, 22.583, 28.5278, 38.2812, 52.7649, 72.229", "16.8762, 18.2373, 21.106, 27.1729, 37.2314, 51.5625, 71.1792", "14.9048, 16.4673, 19.2871, 25.2441, 35.5469, 49.8047, 69.7327", "13.5132, 14.8682, 17.7246, 23.7305, 34.1797, 48.3398, 68.5547", "13.4583, 14.6484, 17.7734, 23.584, 34.375, 48.8281, 68.8721", "14.679, 16.1133, 18.6768, 25.0488, 36.6211, 51.8555, 72.8516", "17.4652, 18.5425, 20.9045, 27.4536, 40.1611, 57.8125, 80.5664");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("17.6392, 16.0217, 13.0981, 8.75854, 2.99072, -3.96729, -14.357", "19.0125, 17.3584, 14.3799, 9.99756, 4.57764, -2.81982, -13.0096", "21.4539, 19.7144, 16.6016, 12.3535, 6.66504, -0.415039, -10.8337", "25.5249, 23.8403, 20.6787, 16.1133, 10.2539, 3.07617, -7.4585", "32.5989, 31.1279, 27.9297, 22.9004, 16.4062, 8.30078, -2.22168", "43.2434, 41.4917, 38.1836, 32.959, 25.3906, 16.2598, 5.07812", "59.7961, 58.1696, 54.7791, 48.877, 40.5029, 30.4688, 17.8223");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("6.22559, 4.48608, 1.58081, -5.25513, -17.3462, -34.1187, -57.132", "7.26318, 5.49316, 2.31934, -4.10156, -16.1743, -33.0322, -55.9265", "9.0332, 7.18994, 4.15039, -2.41699, -14.2822, -31.1279, -54.1687", "12.262, 10.7666, 7.51953, 0.878906, -10.9375, -28.125, -51.5747", "19.1406, 17.7002, 14.2822, 7.86133, -4.29688, -21.9727, -47.168", "28.9612, 27.3926, 24.0723, 17.1387, 4.88281, -13.4766, -40.2344", "41.2949, 39.6271, 36.0107, 29.0405, 16.748, -2.14844, -30.0293");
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
          values ("26.3574, 27.6172, 30.6641, 40.4297, 80, 160, 320");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("33.8721, 34.8242, 37.6367, 46.0156, 80, 160, 320");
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
          values ("2.90527, 4.27246, 7.00073, 12.7625, 22.7295, 35.7056, 51.2115", "1.70898, 3.07617, 5.79834, 11.2793, 21.0571, 34.2407, 49.646", "-0.22583, 0.927734, 3.66211, 9.13086, 18.7256, 31.958, 47.4548", "-4.75464, -3.33252, -0.537109, 4.98047, 15.0391, 28.125, 44.1162", "-13.4583, -11.9019, -8.88672, -3.07617, 7.8125, 21.9727, 38.623", "-26.5808, -24.9756, -21.9971, -15.8203, -4.88281, 10.1074, 28.9063", "-45.5872, -44.1132, -41.1987, -35.2295, -24.2676, -8.98438, 10.9863");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("-18.6768, -17.5171, -16.0339, -14.2639, -12.262, -9.91821, -7.84454", "-19.6533, -18.6768, -17.1631, -15.3809, -13.4277, -11.2793, -8.97217", "-21.4539, -20.4102, -18.7988, -16.9189, -14.917, -12.8662, -10.5286", "-24.7742, -23.8403, -22.29, -19.9219, -17.4316, -14.9414, -12.854", "-31.1035, -29.9072, -28.2471, -25.293, -21.875, -19.043, -16.5771", "-39.6729, -38.269, -36.1084, -32.959, -28.8086, -24.9023, -21.2891", "-51.3596, -50.0946, -47.6074, -43.6401, -38.623, -33.7891, -29.541");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("-0.622559, -1.70898, -4.29077, -9.75952, -19.4397, -31.7383, -45.7352", "0.427246, -0.65918, -3.24707, -8.45947, -18.0054, -30.2124, -44.2627", "2.48413, 1.15967, -1.2207, -6.44531, -15.8691, -28.2227, -42.4194", "7.00684, 5.63965, 2.9541, -2.63672, -12.3047, -25.0488, -40.1489", "15.8508, 14.3433, 11.4258, 5.46875, -5.07813, -19.043, -35.7178", "29.3579, 27.7954, 24.9023, 18.8965, 7.8125, -7.61719, -26.5625", "48.5474, 47.1039, 44.0979, 38.0859, 27.002, 11.1328, -9.27734");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ("19.5068, 18.3716, 16.9373, 15.5151, 17.0471, 23.407, 38.9267", "20.5078, 19.5557, 17.8589, 16.4062, 17.7002, 23.7671, 39.328", "22.3572, 21.3379, 19.7754, 17.9932, 19.043, 24.4873, 39.0625", "25.7751, 24.8657, 23.0957, 20.8008, 20.8496, 25.0488, 36.9751", "32.2998, 31.1279, 29.1992, 26.3184, 24.2187, 25.8789, 33.1543", "40.863, 39.8804, 37.3535, 33.8379, 29.7852, 27.832, 30.4688", "52.6917, 51.4404, 48.9807, 44.9097, 39.8193, 34.7656, 33.4473");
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

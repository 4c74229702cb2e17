library (jleak_SEQ_RVT_SS_150C) {
  comment : "jleak: leakage from ngspice transistor-level runs of the kit's CDL netlists; pin capacitance from ngspice runs of the kit's extracted netlists; all the project's own runs (SS 0.63 V 150 C); 150 C extrapolates the kit's device models";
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
  cell (DFFLQNx1_ASAP7_75t_R) {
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
      value : 16378.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 8504.34;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 13676.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 9231.51;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 15047.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 9833.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 15640.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 14257.3;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_ground_pin : VSS;
      related_power_pin : VDD;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.448259;
      rise_capacitance : 0.44826;
      fall_capacitance : 0.448258;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.521242;
      rise_capacitance : 0.52251;
      fall_capacitance : 0.519973;
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (SDFHx2_ASAP7_75t_R) {
    cell_leakage_power : 18034.2;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !SE * !SI * !QN)";
      value : 20479.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !SE * !SI * QN)";
      value : 11994.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !SE * SI * !QN)";
      value : 21160.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !SE * SI * QN)";
      value : 12675.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SE * !SI * !QN)";
      value : 21564.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SE * !SI * QN)";
      value : 13079;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SE * SI * !QN)";
      value : 25908.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SE * SI * QN)";
      value : 21265.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SE * !SI * !QN)";
      value : 24754.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SE * !SI * QN)";
      value : 20111.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SE * SI * !QN)";
      value : 24696.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SE * SI * QN)";
      value : 20053.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SE * !SI * !QN)";
      value : 22245.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SE * !SI * QN)";
      value : 13760.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SE * SI * !QN)";
      value : 25899.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SE * SI * QN)";
      value : 21256.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SE * !SI * !QN)";
      value : 21294.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SE * !SI * QN)";
      value : 10285.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SE * SI * !QN)";
      value : 21291.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SE * SI * QN)";
      value : 10371.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SE * !SI * !QN)";
      value : 22379;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SE * !SI * QN)";
      value : 11369.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SE * SI * !QN)";
      value : 20455.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SE * SI * QN)";
      value : 11972.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SE * !SI * !QN)";
      value : 19370;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SE * !SI * QN)";
      value : 10888.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SE * SI * !QN)";
      value : 19369;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SE * SI * QN)";
      value : 10887.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SE * !SI * !QN)";
      value : 22376;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SE * !SI * QN)";
      value : 11456;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SE * SI * !QN)";
      value : 20453.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SE * SI * QN)";
      value : 11971.9;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_ground_pin : VSS;
      related_power_pin : VDD;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.435189;
      rise_capacitance : 0.43519;
      fall_capacitance : 0.435188;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.480978;
      rise_capacitance : 0.479484;
      fall_capacitance : 0.482471;
    }
    pin (SE) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 1.01092;
      rise_capacitance : 1.00996;
      fall_capacitance : 1.01187;
    }
    pin (SI) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.518429;
      rise_capacitance : 0.517182;
      fall_capacitance : 0.519675;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "(!D * !SE) + (!D * !SI) + (SE * !SI)";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    cell_leakage_power : 16536.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * !SETN * !QN)";
      value : 12147.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !RESETN * SETN * QN)";
      value : 15595.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * !SETN * !QN)";
      value : 14117.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * !QN)";
      value : 19952.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * RESETN * SETN * QN)";
      value : 16143.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * !SETN * !QN)";
      value : 17676.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !RESETN * SETN * QN)";
      value : 19891.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * !SETN * !QN)";
      value : 18121.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * !QN)";
      value : 19079.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * RESETN * SETN * QN)";
      value : 19095.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * !SETN * !QN)";
      value : 11209.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !RESETN * SETN * QN)";
      value : 12100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * !SETN * !QN)";
      value : 22157;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * !QN)";
      value : 22778.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * RESETN * SETN * QN)";
      value : 12821.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * !SETN * !QN)";
      value : 11934.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !RESETN * SETN * QN)";
      value : 12826.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * !SETN * !QN)";
      value : 19457.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * !QN)";
      value : 20076.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * RESETN * SETN * QN)";
      value : 13547.8;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_ground_pin : VSS;
      related_power_pin : VDD;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.433535;
      rise_capacitance : 0.433533;
      fall_capacitance : 0.433538;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.525246;
      rise_capacitance : 0.52646;
      fall_capacitance : 0.524033;
    }
    pin (RESETN) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.718722;
      rise_capacitance : 0.718823;
      fall_capacitance : 0.71862;
    }
    pin (SETN) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 1.04867;
      rise_capacitance : 1.04859;
      fall_capacitance : 1.04875;
    }
    ff (IQN, IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
      preset : "!RESETN";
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
  cell (DLLx2_ASAP7_75t_R) {
    cell_leakage_power : 13561.1;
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
      value : 15723.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * Q)";
      value : 11710.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !Q)";
      value : 15259.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * Q)";
      value : 12692.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !Q)";
      value : 15994.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * Q)";
      value : 9986.29;
      related_pg_pin : VDD;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_ground_pin : VSS;
      related_power_pin : VDD;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.446322;
      rise_capacitance : 0.44632;
      fall_capacitance : 0.446325;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.520837;
      rise_capacitance : 0.522151;
      fall_capacitance : 0.519523;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "!CLK";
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

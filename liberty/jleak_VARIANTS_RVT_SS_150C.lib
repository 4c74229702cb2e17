library (jleak_VARIANTS_RVT_SS_150C) {
  comment : "jleak: stack-forcing variants (split footer, sleepy keeper) derived from the kit schematics; leakage from the project's own ngspice runs (SS 0.63 V 150 C); SLEEP: 0 active, 1 sleep";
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
  cell (DFFHQNx1_SF_ASAP7_75t_R) {
    cell_leakage_power : 7477.75;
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
      value : 8885.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 7435.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 5842.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 8216.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 10207.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 6101.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 6303.08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 6828.57;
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
      capacitance : 0.435098;
      rise_capacitance : 0.434711;
      fall_capacitance : 0.435485;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.514732;
      rise_capacitance : 0.515123;
      fall_capacitance : 0.514341;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DFFHQNx1_SD_ASAP7_75t_R) {
    cell_leakage_power : 9611.5;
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
      value : 14151.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 9841.09;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 11098.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 10618.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 9321.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 6102.18;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 8930.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 6828.85;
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
      capacitance : 0.435105;
      rise_capacitance : 0.434713;
      fall_capacitance : 0.435496;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.513053;
      rise_capacitance : 0.513297;
      fall_capacitance : 0.512808;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DFFHQNx1_SK_ASAP7_75t_R) {
    cell_leakage_power : 10365.8;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !SLEEP * !QN)";
      value : 15090.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !SLEEP * QN)";
      value : 9879.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SLEEP * !QN)";
      value : 15674.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SLEEP * QN)";
      value : 14292.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SLEEP * !QN)";
      value : 16413.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SLEEP * QN)";
      value : 8545.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SLEEP * !QN)";
      value : 13711.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SLEEP * QN)";
      value : 9272.15;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SLEEP * !QN)";
      value : 10618.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SLEEP * QN)";
      value : 6845.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SLEEP * !QN)";
      value : 8756.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SLEEP * QN)";
      value : 7808.94;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SLEEP * !QN)";
      value : 10846.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SLEEP * QN)";
      value : 4798.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SLEEP * !QN)";
      value : 7575.42;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SLEEP * QN)";
      value : 5721.93;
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
      capacitance : 0.445482;
      rise_capacitance : 0.445483;
      fall_capacitance : 0.445482;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.523977;
      rise_capacitance : 0.525194;
      fall_capacitance : 0.52276;
    }
    pin (SLEEP) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.231267;
      rise_capacitance : 0.231123;
      fall_capacitance : 0.23141;
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DHLx1_SF_ASAP7_75t_R) {
    cell_leakage_power : 5557.79;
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
      value : 4595.15;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * Q)";
      value : 5292.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !Q)";
      value : 5322.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * Q)";
      value : 5144.77;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !Q)";
      value : 5062.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * Q)";
      value : 7929.21;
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
      capacitance : 0.433928;
      rise_capacitance : 0.43354;
      fall_capacitance : 0.434317;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.512591;
      rise_capacitance : 0.513809;
      fall_capacitance : 0.511373;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DHLx1_SD_ASAP7_75t_R) {
    cell_leakage_power : 9437.67;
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
      value : 9854.99;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * Q)";
      value : 11454.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !Q)";
      value : 10585.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * Q)";
      value : 8747.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !Q)";
      value : 7915.96;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * Q)";
      value : 8067.17;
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
      capacitance : 0.433945;
      rise_capacitance : 0.433554;
      fall_capacitance : 0.434336;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.51508;
      rise_capacitance : 0.516382;
      fall_capacitance : 0.513778;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (DHLx1_SK_ASAP7_75t_R) {
    cell_leakage_power : 8763.76;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !D * !SLEEP * !Q)";
      value : 10800.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !SLEEP * Q)";
      value : 11493.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SLEEP * !Q)";
      value : 11531.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !SLEEP * Q)";
      value : 8788.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !SLEEP * !Q)";
      value : 11257.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !SLEEP * Q)";
      value : 10501.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SLEEP * !Q)";
      value : 7957.79;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * SLEEP * Q)";
      value : 8863.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SLEEP * !Q)";
      value : 8890.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * SLEEP * Q)";
      value : 5547.33;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * SLEEP * !Q)";
      value : 6203.98;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * SLEEP * Q)";
      value : 3329.14;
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
      capacitance : 0.444319;
      rise_capacitance : 0.444319;
      fall_capacitance : 0.444319;
    }
    pin (D) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.514972;
      rise_capacitance : 0.516283;
      fall_capacitance : 0.513662;
    }
    pin (SLEEP) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.230809;
      rise_capacitance : 0.230645;
      fall_capacitance : 0.230974;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (ICGx1_SF_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    cell_leakage_power : 10273.5;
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
      value : 10074.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * SE * !GCLK)";
      value : 10282.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * !SE * !GCLK)";
      value : 10356.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * SE * !GCLK)";
      value : 8555.69;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * !GCLK)";
      value : 9256.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * GCLK)";
      value : 9187.79;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * !GCLK)";
      value : 13229.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * GCLK)";
      value : 9728.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * !GCLK)";
      value : 13303.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * GCLK)";
      value : 9802.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * !GCLK)";
      value : 11503.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * GCLK)";
      value : 8002.35;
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
      capacitance : 1.9664;
      rise_capacitance : 1.96458;
      fall_capacitance : 1.96821;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.397435;
      rise_capacitance : 0.397445;
      fall_capacitance : 0.397425;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.393968;
      rise_capacitance : 0.393566;
      fall_capacitance : 0.394369;
    }
    statetable ("CLK ENA SE", IQ) {
      table : "L L L : - : L ,                 L L H : - : H ,                L H L : - : H ,                L H H : - : H ,                H - - : - : N ";
    }
  }
  cell (ICGx1_SD_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    cell_leakage_power : 12524.8;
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
      value : 13697.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * SE * !GCLK)";
      value : 13955.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * !SE * !GCLK)";
      value : 11714.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * SE * !GCLK)";
      value : 11577.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * !GCLK)";
      value : 11815.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * GCLK)";
      value : 13989.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * !GCLK)";
      value : 13147.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * GCLK)";
      value : 14447.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * !GCLK)";
      value : 10907.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * GCLK)";
      value : 12206.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * !GCLK)";
      value : 10770;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * GCLK)";
      value : 12069.3;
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
      capacitance : 1.98656;
      rise_capacitance : 1.9852;
      fall_capacitance : 1.98792;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.387029;
      rise_capacitance : 0.386647;
      fall_capacitance : 0.387411;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.392355;
      rise_capacitance : 0.391807;
      fall_capacitance : 0.392904;
    }
    statetable ("CLK ENA SE", IQ) {
      table : "L L L : - : L ,                 L L H : - : H ,                L H L : - : H ,                L H H : - : H ,                H - - : - : N ";
    }
  }
  cell (ICGx1_SK_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    cell_leakage_power : 13099.6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!CLK * !ENA * !SE * !SLEEP * !GCLK)";
      value : 13871.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * SE * !SLEEP * !GCLK)";
      value : 14074;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * !SE * !SLEEP * !GCLK)";
      value : 14147.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * SE * !SLEEP * !GCLK)";
      value : 12351.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * !SLEEP * !GCLK)";
      value : 16798.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * !SLEEP * GCLK)";
      value : 22565;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * !SLEEP * !GCLK)";
      value : 20750.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * !SLEEP * GCLK)";
      value : 23094.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * !SLEEP * !GCLK)";
      value : 20823.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * !SLEEP * GCLK)";
      value : 23167.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * !SLEEP * !GCLK)";
      value : 19032;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * !SLEEP * GCLK)";
      value : 21376.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * !SE * SLEEP * !GCLK)";
      value : 8590.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !ENA * SE * SLEEP * !GCLK)";
      value : 6511.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * !SE * SLEEP * !GCLK)";
      value : 6512.02;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * ENA * SE * SLEEP * !GCLK)";
      value : 6502.03;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * SLEEP * !GCLK)";
      value : 7691.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * !SE * SLEEP * GCLK)";
      value : 8836.46;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * SLEEP * !GCLK)";
      value : 7639.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !ENA * SE * SLEEP * GCLK)";
      value : 8262.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * SLEEP * !GCLK)";
      value : 7640.43;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * !SE * SLEEP * GCLK)";
      value : 8263.26;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * SLEEP * !GCLK)";
      value : 7632.32;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * ENA * SE * SLEEP * GCLK)";
      value : 8255.87;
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
      capacitance : 1.99712;
      rise_capacitance : 1.9968;
      fall_capacitance : 1.99744;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.397407;
      rise_capacitance : 0.397418;
      fall_capacitance : 0.397395;
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.393941;
      rise_capacitance : 0.393536;
      fall_capacitance : 0.394346;
    }
    pin (SLEEP) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.266544;
      rise_capacitance : 0.266327;
      fall_capacitance : 0.26676;
    }
    statetable ("CLK ENA SE", IQ) {
      table : "L L L : - : L ,                 L L H : - : H ,                L H L : - : H ,                L H H : - : H ,                H - - : - : N ";
    }
  }
}

library (iface_fast_1p32V_3p60V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDDL, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  voltage_map (VNWL, 1.32);
  voltage_map (VNWH, 3.6);
  voltage_map (VSUB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1;
  default_operating_conditions : fast_1p32V_3p60V_m40C;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.01, 0.03, 0.1");
  }
  cell (iface_lsup_1) {
    area : 54.432;
    cell_leakage_power : 43.5678;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    is_level_shifter : true;
    level_shifter_type : LH;
    pg_pin (VDDH) {
      pg_type : primary_power;
      related_bias_pin : VNWH;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      related_bias_pin : VNWL;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      related_bias_pin : VSUB;
      voltage_name : VSS;
    }
    pg_pin (VNWH) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNWH;
    }
    pg_pin (VNWL) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNWL;
    }
    pg_pin (VSUB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VSUB;
    }
    leakage_power () {
      value : 57.2953;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.88427;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 27.1474;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.808597;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0106911;
      fall_capacitance : 0.0106779;
      rise_capacitance : 0.0107044;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDL;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      max_transition : 1.11558;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0875707, 0.12195, 0.162775, 0.322208, 0.87794", \
            "0.0970289, 0.131404, 0.172232, 0.331687, 0.887407", \
            "0.134359, 0.168389, 0.209013, 0.368435, 0.924237", \
            "0.248691, 0.281545, 0.320743, 0.478237, 1.03325", \
            "0.58464, 0.620343, 0.657866, 0.810569, 1.36103" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0343367, 0.0746952, 0.127987, 0.345977, 1.11557", \
            "0.0345677, 0.074702, 0.128001, 0.345986, 1.11558", \
            "0.0344358, 0.0747479, 0.127981, 0.345972, 1.11557", \
            "0.0375747, 0.07564, 0.128019, 0.345971, 1.11558", \
            "0.0496076, 0.0834019, 0.131246, 0.346085, 1.11558" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.201181, 0.232253, 0.263268, 0.372571, 0.747941", \
            "0.20545, 0.236538, 0.267549, 0.376839, 0.752217", \
            "0.227031, 0.258044, 0.289022, 0.398301, 0.773693", \
            "0.266434, 0.297458, 0.328405, 0.437691, 0.813133", \
            "0.333039, 0.364103, 0.395119, 0.50461, 0.880499" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.036035, 0.0618624, 0.0926645, 0.225483, 0.717437", \
            "0.0362441, 0.0619822, 0.0927546, 0.225498, 0.71744", \
            "0.0362425, 0.0619662, 0.0927569, 0.225513, 0.717443", \
            "0.0364945, 0.0621915, 0.0929136, 0.225517, 0.717442", \
            "0.0364484, 0.0623067, 0.0930794, 0.225711, 0.717719" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000731725, -0.000671366, -0.000986935, -0.00122047, -0.00205927", \
            "-0.000926273, -0.000926252, -0.00092622, -0.000926162, -0.000926131", \
            "-0.000871683, -0.000860324, -0.00085603, -0.000850696, -0.000823855", \
            "0.000274977, 0.000274975, 0.000274972, 0.000274969, 0.000274963", \
            "0.00634438, 0.00634447, 0.00634457, 0.00634476, 0.00634481" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0176004, 0.0174977, 0.0187168, 0.0194876, 0.0221946", \
            "0.0179177, 0.0179186, 0.0179184, 0.0179184, 0.0179185", \
            "0.0181719, 0.0181712, 0.0181647, 0.0181617, 0.0181704", \
            "0.0196624, 0.0196624, 0.0196624, 0.0196624, 0.0196624", \
            "0.0262921, 0.0262921, 0.026292, 0.0262919, 0.0262919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.137283, 0.137853, 0.123875, 0.116253, 0.0910499", \
            "0.132702, 0.132012, 0.13204, 0.132284, 0.132432", \
            "0.137899, 0.13756, 0.137733, 0.140302, 0.141482", \
            "0.175579, 0.173315, 0.172109, 0.170771, 0.170345", \
            "0.279444, 0.275251, 0.272379, 0.267093, 0.262873" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.120156, 0.118832, 0.111733, 0.106291, 0.0899067", \
            "0.114269, 0.112377, 0.111657, 0.110568, 0.109533", \
            "0.112712, 0.109623, 0.110293, 0.110303, 0.109849", \
            "0.111365, 0.109312, 0.108477, 0.107366, 0.106421", \
            "0.114715, 0.112633, 0.111793, 0.110765, 0.109988" \
          );
        }
      }
    }
  }
  cell (iface_tap) {
    area : 16.3296;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (iface_end) {
    area : 32.6592;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (iface_fill_1) {
    area : 5.4432;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (iface_fill_2) {
    area : 10.8864;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (iface_fill_4) {
    area : 21.7728;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}

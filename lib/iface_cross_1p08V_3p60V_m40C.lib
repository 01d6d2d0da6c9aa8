library (iface_cross_1p08V_3p60V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDDL, 1.08);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  voltage_map (VNWL, 1.08);
  voltage_map (VNWH, 3.6);
  voltage_map (VSUB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1;
  default_operating_conditions : cross_1p08V_3p60V_m40C;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (cross_1p08V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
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
    cell_leakage_power : 8.41166;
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
      value : 12.1242;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.401496;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 4.10382;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.193781;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00981382;
      fall_capacitance : 0.00980187;
      rise_capacitance : 0.00982577;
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
      max_transition : 1.21732;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.514419, 0.559296, 0.600965, 0.760327, 1.34713", \
            "0.525402, 0.570306, 0.611969, 0.771326, 1.35814", \
            "0.562729, 0.607604, 0.649275, 0.808662, 1.39568", \
            "0.689811, 0.734683, 0.776371, 0.935908, 1.52336", \
            "1.20461, 1.24948, 1.2912, 1.45092, 2.03857" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0712834, 0.106312, 0.152818, 0.378057, 1.21731", \
            "0.0714054, 0.106354, 0.152865, 0.378063, 1.21732", \
            "0.0713296, 0.106336, 0.152859, 0.378061, 1.21732", \
            "0.0713007, 0.106292, 0.152822, 0.378051, 1.21732", \
            "0.0712771, 0.106246, 0.152747, 0.378054, 1.21731" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.418128, 0.454447, 0.491445, 0.625746, 1.08966", \
            "0.419321, 0.455624, 0.492633, 0.626923, 1.09084", \
            "0.441622, 0.477783, 0.514739, 0.64898, 1.1129", \
            "0.512606, 0.548716, 0.585628, 0.719806, 1.18375", \
            "0.659553, 0.695705, 0.732623, 0.86682, 1.33084" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0419326, 0.0727387, 0.110279, 0.273224, 0.872474", \
            "0.0420717, 0.0728237, 0.110308, 0.273242, 0.872478", \
            "0.0421399, 0.0728521, 0.11036, 0.27325, 0.872474", \
            "0.0421574, 0.0728448, 0.110381, 0.273253, 0.872474", \
            "0.0425689, 0.0732117, 0.110667, 0.273402, 0.87248" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000423899, -0.000409511, -0.000554152, -0.000649079, -0.000993865", \
            "-0.000549365, -0.000549326, -0.000549296, -0.000549252, -0.000549228", \
            "-0.000653304, -0.000643678, -0.000640915, -0.000626114, -0.00056049", \
            "-0.000755789, -0.000755787, -0.000755787, -0.000755787, -0.000755787", \
            "-0.000619775, -0.00060632, -0.000603653, -0.000608401, -0.000613959" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0115491, 0.0115598, 0.0114448, 0.0113726, 0.0111178", \
            "0.0114278, 0.0114279, 0.0114279, 0.0114279, 0.011428", \
            "0.0113647, 0.0113696, 0.0113704, 0.0113865, 0.0114559", \
            "0.0113006, 0.0113006, 0.0113006, 0.0113006, 0.0113006", \
            "0.0115167, 0.0115167, 0.0115166, 0.0115166, 0.0115166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.299861, 0.294527, 0.288895, 0.278304, 0.26397", \
            "0.299131, 0.293636, 0.289421, 0.279586, 0.267878", \
            "0.297289, 0.291135, 0.287214, 0.277458, 0.265737", \
            "0.302921, 0.297417, 0.293223, 0.283531, 0.272328", \
            "0.359475, 0.352687, 0.348713, 0.339139, 0.328039" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.152932, 0.150938, 0.149578, 0.148108, 0.145421", \
            "0.149064, 0.147009, 0.146173, 0.145331, 0.144572", \
            "0.144617, 0.141877, 0.14231, 0.142677, 0.142926", \
            "0.142877, 0.140736, 0.139845, 0.138928, 0.138202", \
            "0.147022, 0.144774, 0.143802, 0.14278, 0.142126" \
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

library (iface_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDDL, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  voltage_map (VNWL, 1.08);
  voltage_map (VNWH, 3);
  voltage_map (VSUB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1;
  default_operating_conditions : slow_1p08V_3p00V_125C;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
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
    cell_leakage_power : 387.425;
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
      value : 99.6921;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 140.398;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 420.95;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 113.809;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00957234;
      fall_capacitance : 0.00956195;
      rise_capacitance : 0.00958273;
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
      max_transition : 2.60385;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.468369, 0.574997, 0.671844, 1.02129, 2.26129", \
            "0.478859, 0.585503, 0.682365, 1.03183, 2.27183", \
            "0.515296, 0.62172, 0.718498, 1.06811, 2.30822", \
            "0.632542, 0.738226, 0.834665, 1.18458, 2.42516", \
            "1.11139, 1.21543, 1.31089, 1.66016, 2.9008" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.157353, 0.238581, 0.335408, 0.810834, 2.60384", \
            "0.157406, 0.238628, 0.33543, 0.810839, 2.60385", \
            "0.156659, 0.237964, 0.334985, 0.810797, 2.60385", \
            "0.154254, 0.235837, 0.333587, 0.810682, 2.60385", \
            "0.149517, 0.231925, 0.331262, 0.810546, 2.60385" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.586426, 0.651994, 0.715576, 0.9286, 1.63383", \
            "0.589264, 0.654898, 0.718501, 0.931556, 1.6368", \
            "0.609826, 0.675362, 0.738934, 0.951993, 1.65727", \
            "0.681724, 0.747134, 0.810633, 1.02368, 1.72899", \
            "0.849324, 0.914793, 0.978272, 1.19137, 1.89681" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0766248, 0.130561, 0.192201, 0.446727, 1.39349", \
            "0.0766745, 0.13058, 0.192243, 0.446738, 1.39349", \
            "0.0767302, 0.130654, 0.19227, 0.446749, 1.39349", \
            "0.0767409, 0.130682, 0.1923, 0.446756, 1.39349", \
            "0.0773197, 0.131114, 0.19262, 0.446837, 1.3935" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000290344, -0.000279632, -0.000379133, -0.000444645, -0.000683246", \
            "-0.00038432, -0.000384202, -0.000384145, -0.000384078, -0.000384046", \
            "-0.000473334, -0.000469294, -0.000465063, -0.000450344, -0.000405955", \
            "-0.000490973, -0.000490973, -0.000490973, -0.000490975, -0.000490974", \
            "5.55474e-05, 5.56029e-05, 5.56705e-05, 5.58097e-05, 5.58931e-05" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0111843, 0.0111861, 0.01117, 0.0111595, 0.0111225", \
            "0.0110957, 0.0110959, 0.011096, 0.011096, 0.011096", \
            "0.0110431, 0.0110475, 0.0110533, 0.0110774, 0.0111672", \
            "0.0110365, 0.0110365, 0.0110365, 0.0110365, 0.0110365", \
            "0.0116321, 0.0116319, 0.0116319, 0.0116319, 0.0116319" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.141239, 0.13773, 0.134964, 0.131789, 0.128109", \
            "0.14079, 0.137215, 0.135323, 0.132659, 0.130825", \
            "0.13992, 0.136366, 0.134485, 0.131829, 0.129875", \
            "0.14051, 0.137051, 0.135231, 0.132729, 0.131057", \
            "0.159918, 0.156607, 0.154799, 0.152176, 0.150521" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.083471, 0.0827133, 0.0826513, 0.0824122, 0.0822289", \
            "0.0822177, 0.0814916, 0.0812983, 0.0809711, 0.0804844", \
            "0.0797726, 0.079021, 0.0788161, 0.0784893, 0.0780316", \
            "0.0777631, 0.0769789, 0.07675, 0.0764161, 0.0759586", \
            "0.0778448, 0.0770435, 0.076779, 0.0763993, 0.0759994" \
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

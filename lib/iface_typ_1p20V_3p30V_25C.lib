library (iface_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VNWL, 1.2);
  voltage_map (VNWH, 3.3);
  voltage_map (VSUB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1;
  default_operating_conditions : typ_1p20V_3p30V_25C;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
    cell_leakage_power : 41.6963;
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
      value : 30.7804;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.70999;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 49.3648;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.53747;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0100582;
      fall_capacitance : 0.0100468;
      rise_capacitance : 0.0100696;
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
      max_transition : 1.62539;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.170653, 0.225724, 0.284331, 0.51064, 1.30173", \
            "0.18079, 0.235872, 0.294494, 0.520824, 1.31189", \
            "0.219316, 0.274219, 0.332776, 0.559179, 1.3503", \
            "0.345191, 0.399364, 0.457424, 0.683436, 1.47468", \
            "0.808916, 0.861191, 0.916535, 1.1378, 1.9258" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0640616, 0.119392, 0.191594, 0.504882, 1.62539", \
            "0.064079, 0.119388, 0.191606, 0.504887, 1.62539", \
            "0.0638331, 0.11915, 0.191457, 0.504868, 1.62539", \
            "0.0632298, 0.118728, 0.191229, 0.504845, 1.62539", \
            "0.0692796, 0.120784, 0.1915, 0.50477, 1.62539" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.317326, 0.360319, 0.402568, 0.547844, 1.03862", \
            "0.320797, 0.3638, 0.406052, 0.551326, 1.04212", \
            "0.344147, 0.387055, 0.429263, 0.574526, 1.06534", \
            "0.404027, 0.446878, 0.489036, 0.634301, 1.12516", \
            "0.515912, 0.558873, 0.601152, 0.746808, 1.2381" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0491222, 0.0846815, 0.126188, 0.301194, 0.950644", \
            "0.0492309, 0.0847855, 0.126238, 0.3012, 0.950648", \
            "0.0492379, 0.0848013, 0.126256, 0.301207, 0.950645", \
            "0.0492664, 0.0847467, 0.126286, 0.301223, 0.950647", \
            "0.0495907, 0.0851553, 0.126704, 0.301747, 0.950826" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000450968, -0.000427924, -0.00066353, -0.000815829, -0.00137255", \
            "-0.000627389, -0.000627315, -0.000627267, -0.0006272, -0.000627166", \
            "-0.000679055, -0.000670662, -0.000660221, -0.000621638, -0.000496416", \
            "-0.000533419, -0.000533419, -0.000533419, -0.000533419, -0.00053342", \
            "0.00112258, 0.00112441, 0.00112462, 0.00112517, 0.0011265" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0143674, 0.014395, 0.0140824, 0.0138843, 0.013188", \
            "0.0141322, 0.0141323, 0.0141324, 0.0141324, 0.0141324", \
            "0.0141042, 0.0141058, 0.014108, 0.0141188, 0.0141602", \
            "0.0144093, 0.0144093, 0.0144093, 0.0144093, 0.0144093", \
            "0.0163065, 0.0163065, 0.0163065, 0.0163064, 0.0163064" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.130689, 0.128935, 0.127976, 0.127408, 0.127081", \
            "0.130398, 0.128614, 0.12803, 0.127541, 0.127309", \
            "0.131311, 0.129542, 0.128985, 0.128612, 0.128574", \
            "0.143757, 0.141885, 0.141131, 0.140517, 0.140377", \
            "0.207716, 0.204599, 0.202775, 0.199965, 0.198418" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0979681, 0.096853, 0.0972195, 0.0971159, 0.0979782", \
            "0.0956728, 0.094626, 0.0943051, 0.09375, 0.0930791", \
            "0.0927663, 0.0917117, 0.0914076, 0.0909365, 0.0906754", \
            "0.0915752, 0.0904395, 0.0900516, 0.0894901, 0.0888745", \
            "0.0933129, 0.0921082, 0.0916905, 0.0911806, 0.0906879" \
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

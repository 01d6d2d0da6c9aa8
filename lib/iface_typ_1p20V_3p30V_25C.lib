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
      capacitance : 0.0100535;
      fall_capacitance : 0.0100421;
      rise_capacitance : 0.0100649;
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
            "0.170514, 0.225568, 0.284171, 0.510482, 1.30158", \
            "0.180656, 0.235722, 0.294341, 0.520673, 1.31174", \
            "0.219203, 0.274093, 0.332647, 0.559051, 1.35017", \
            "0.345087, 0.399245, 0.457302, 0.683313, 1.47456", \
            "0.808776, 0.861048, 0.916388, 1.13766, 1.92566" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0640222, 0.119353, 0.191572, 0.50488, 1.62539", \
            "0.0640547, 0.119346, 0.191582, 0.504885, 1.62539", \
            "0.0638066, 0.119118, 0.191437, 0.504867, 1.62539", \
            "0.0632114, 0.118707, 0.191216, 0.504843, 1.62539", \
            "0.0692737, 0.120771, 0.191487, 0.504769, 1.62539" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.31815, 0.361142, 0.403391, 0.548665, 1.03944", \
            "0.321632, 0.364621, 0.406874, 0.552144, 1.04294", \
            "0.345023, 0.387916, 0.430124, 0.575384, 1.0662", \
            "0.405423, 0.448277, 0.490433, 0.635696, 1.12655", \
            "0.518482, 0.561422, 0.603706, 0.749355, 1.24065" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0491247, 0.0846735, 0.126167, 0.301186, 0.950644", \
            "0.0492966, 0.0847855, 0.126247, 0.3012, 0.950649", \
            "0.0493048, 0.0848035, 0.126267, 0.301205, 0.950647", \
            "0.0491989, 0.0848039, 0.126272, 0.301213, 0.950644", \
            "0.0496527, 0.0852334, 0.126722, 0.301723, 0.950819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000453419, -0.000431407, -0.000655657, -0.000800668, -0.00133069", \
            "-0.000625219, -0.000625153, -0.000625106, -0.000625039, -0.000625005", \
            "-0.000677688, -0.000669277, -0.000658833, -0.000620244, -0.000494914", \
            "-0.000535511, -0.00053551, -0.000535511, -0.000535511, -0.000535512", \
            "0.00111201, 0.00111383, 0.00111405, 0.00111459, 0.00111587" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0145525, 0.0145799, 0.0142704, 0.0140741, 0.0133845", \
            "0.0143187, 0.0143188, 0.0143189, 0.0143189, 0.0143189", \
            "0.0142902, 0.0142911, 0.0142932, 0.0143044, 0.014348", \
            "0.0145883, 0.0145883, 0.0145883, 0.0145883, 0.0145883", \
            "0.0164757, 0.0164757, 0.0164756, 0.0164756, 0.0164756" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.13051, 0.128761, 0.127821, 0.127266, 0.126979", \
            "0.130235, 0.128455, 0.127874, 0.127389, 0.127158", \
            "0.131174, 0.129407, 0.128852, 0.128477, 0.128431", \
            "0.143632, 0.141763, 0.14101, 0.140397, 0.140258", \
            "0.207597, 0.204481, 0.202657, 0.199847, 0.198301" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0978562, 0.0967109, 0.0974491, 0.0975825, 0.099269", \
            "0.0956924, 0.0946461, 0.0943259, 0.0937722, 0.0931011", \
            "0.0929748, 0.0919332, 0.0916631, 0.0912963, 0.0914167", \
            "0.0915879, 0.0904531, 0.0900661, 0.0895057, 0.0888899", \
            "0.0933397, 0.0921358, 0.0917185, 0.0912092, 0.0907165" \
          );
        }
      }
    }
  }
  cell (iface_lsup_2) {
    area : 54.432;
    cell_leakage_power : 41.8755;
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
      value : 1.90331;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 49.3648;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.70263;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.010062;
      fall_capacitance : 0.01005;
      rise_capacitance : 0.0100739;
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
      max_transition : 0.844022;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.192477, 0.227146, 0.261631, 0.378855, 0.782452", \
            "0.202592, 0.237252, 0.271735, 0.388969, 0.792573", \
            "0.240088, 0.274659, 0.309059, 0.426219, 0.829895", \
            "0.362071, 0.396383, 0.430513, 0.547206, 0.95076", \
            "0.825809, 0.858832, 0.891118, 1.00381, 1.40295" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0570603, 0.0876721, 0.121664, 0.27075, 0.844021", \
            "0.0571346, 0.0877305, 0.121687, 0.270774, 0.844021", \
            "0.0568416, 0.087417, 0.121407, 0.270667, 0.844022", \
            "0.0561556, 0.0866842, 0.120791, 0.270485, 0.844018", \
            "0.0587345, 0.0871011, 0.120125, 0.269978, 0.844008" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.336472, 0.365744, 0.394102, 0.481361, 0.734899", \
            "0.339889, 0.369148, 0.397531, 0.484787, 0.738335", \
            "0.363174, 0.392342, 0.42067, 0.50787, 0.761423", \
            "0.423316, 0.452463, 0.480735, 0.567886, 0.821449", \
            "0.536789, 0.566027, 0.594403, 0.681794, 0.935889" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0477154, 0.0693265, 0.0920849, 0.175902, 0.488317", \
            "0.0478291, 0.0694719, 0.0921619, 0.175932, 0.488325", \
            "0.0478351, 0.0694777, 0.0921665, 0.175945, 0.488327", \
            "0.0479006, 0.069442, 0.0921881, 0.175993, 0.488329", \
            "0.0481446, 0.069872, 0.0926216, 0.176512, 0.488772" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000451961, -0.000428441, -0.000657063, -0.000806773, -0.00135332", \
            "-0.000623411, -0.00062337, -0.00062333, -0.000623256, -0.00062321", \
            "-0.000675629, -0.00066726, -0.000656793, -0.000618091, -0.000491555", \
            "-0.000534918, -0.000534917, -0.000534917, -0.000534918, -0.000534919", \
            "0.00111205, 0.00111404, 0.00111414, 0.00111437, 0.00111409" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0145558, 0.0145843, 0.0142668, 0.0140656, 0.0133586", \
            "0.0143194, 0.0143195, 0.0143195, 0.0143196, 0.0143196", \
            "0.0142872, 0.0142898, 0.0142925, 0.014304, 0.0143482", \
            "0.0145877, 0.0145877, 0.0145877, 0.0145877, 0.0145877", \
            "0.016475, 0.0164749, 0.0164749, 0.0164749, 0.0164749" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.164574, 0.1601, 0.156273, 0.152534, 0.148829", \
            "0.163901, 0.159314, 0.156829, 0.15366, 0.151952", \
            "0.164142, 0.15959, 0.157148, 0.154064, 0.152664", \
            "0.174143, 0.169703, 0.167233, 0.163826, 0.162086", \
            "0.241128, 0.235662, 0.232395, 0.22603, 0.219955" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.127144, 0.123368, 0.122177, 0.120308, 0.120099", \
            "0.12492, 0.121197, 0.119189, 0.116759, 0.114669", \
            "0.122118, 0.118417, 0.11645, 0.114234, 0.113028", \
            "0.120691, 0.116906, 0.114837, 0.112287, 0.110238", \
            "0.122806, 0.118957, 0.116821, 0.114182, 0.112209" \
          );
        }
      }
    }
  }
  cell (iface_lsdn_1) {
    area : 54.432;
    cell_leakage_power : 49.4299;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    is_level_shifter : true;
    level_shifter_type : HL;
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
      value : 68.0499;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 30.81;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00473213;
      fall_capacitance : 0.00473527;
      rise_capacitance : 0.00472899;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      max_transition : 0.467322;
      related_ground_pin : VSS;
      related_power_pin : VDDL;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0503727, 0.0658659, 0.0824877, 0.144609, 0.359721", \
            "0.0552579, 0.0704479, 0.0870401, 0.149454, 0.36472", \
            "0.0600103, 0.0775812, 0.0960412, 0.159238, 0.374837", \
            "0.027235, 0.0458792, 0.0646672, 0.13168, 0.35327", \
            "-0.176556, -0.153109, -0.131853, -0.0637389, 0.156879" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0179902, 0.0351376, 0.0567916, 0.14523, 0.457451", \
            "0.0183325, 0.0353172, 0.056862, 0.145233, 0.457458", \
            "0.0223626, 0.0402305, 0.0606611, 0.145693, 0.45745", \
            "0.0269944, 0.0435731, 0.0646422, 0.153528, 0.462449", \
            "0.0409662, 0.05654, 0.0751927, 0.156623, 0.467322" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.334122, 0.362414, 0.387251, 0.458222, 0.657115", \
            "0.317681, 0.345778, 0.370558, 0.44148, 0.640236", \
            "0.334592, 0.362656, 0.387366, 0.458081, 0.656647", \
            "0.463015, 0.491058, 0.515755, 0.586417, 0.784954", \
            "0.962577, 0.990627, 1.01529, 1.08583, 1.28438" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0539903, 0.0706478, 0.0874812, 0.151447, 0.397484", \
            "0.0540252, 0.0706747, 0.0875276, 0.151479, 0.397499", \
            "0.0540081, 0.0706837, 0.0875188, 0.151523, 0.397508", \
            "0.0540449, 0.0706885, 0.0875277, 0.15152, 0.397515", \
            "0.0540768, 0.070732, 0.087571, 0.151604, 0.397526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.00207373, -0.00173077, -0.0022373, -0.00264231, -0.00428002", \
            "-0.00232555, -0.00211616, -0.00199352, -0.0019116, -0.00197584", \
            "-0.00256973, -0.00236795, -0.0022893, -0.00215088, -0.00213954", \
            "-0.00282985, -0.00273936, -0.00265383, -0.00247486, -0.0023552", \
            "-0.00305318, -0.003066, -0.00303616, -0.00291955, -0.00275189" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0164993, 0.0164898, 0.0160315, 0.0158266, 0.0146016", \
            "0.0155751, 0.0154886, 0.0155142, 0.0156894, 0.0158576", \
            "0.0148246, 0.0147386, 0.0147725, 0.0149801, 0.0153174", \
            "0.014295, 0.0142078, 0.0142309, 0.0143787, 0.0145222", \
            "0.0140632, 0.0139722, 0.0139885, 0.0141098, 0.0142852" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "-0.00043437, -0.00038288, -0.000781671, -0.00105238, -0.00203304", \
            "-0.00053602, -0.00053602, -0.000536034, -0.00053606, -0.000536078", \
            "-0.000535972, -0.000536367, -0.000536788, -0.000536772, -0.0005355", \
            "-0.000537202, -0.000537203, -0.000537203, -0.000537203, -0.000537207", \
            "-0.000537303, -0.000537314, -0.000537322, -0.000537319, -0.000537271" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000671422, 0.000714319, 0.000309409, 3.13469e-05, -0.000942543", \
            "0.000538146, 0.000538112, 0.000538102, 0.000538099, 0.0005381", \
            "0.00050053, 0.000495205, 0.000490187, 0.000471834, 0.000401856", \
            "0.000537376, 0.000537372, 0.000537371, 0.00053737, 0.00053737", \
            "0.000530648, 0.000529675, 0.000528873, 0.000526023, 0.000516775" \
          );
        }
      }
    }
  }
  cell (iface_isolo_1) {
    area : 54.432;
    cell_leakage_power : 1.30817;
    dont_use : true;
    is_isolation_cell : true;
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
      value : 0;
      when : "!A&!ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.34521;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "!A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.03294;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&!ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.59389;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 1.26062;
      when : "A&ISO";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00473944;
      fall_capacitance : 0.00474233;
      rise_capacitance : 0.00473654;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.00481669;
      fall_capacitance : 0.00481785;
      rise_capacitance : 0.00481553;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A&!ISO";
      max_capacitance : 0.1;
      max_transition : 0.785433;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0877508, 0.113553, 0.142626, 0.252199, 0.627627", \
            "0.091244, 0.116984, 0.146003, 0.255557, 0.631034", \
            "0.106098, 0.131358, 0.159981, 0.269263, 0.645015", \
            "0.12156, 0.147345, 0.17618, 0.286317, 0.661987", \
            "0.107483, 0.136061, 0.166121, 0.276792, 0.654736" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.033139, 0.0617533, 0.0981181, 0.248306, 0.780393", \
            "0.0333217, 0.0618266, 0.0981514, 0.248316, 0.780397", \
            "0.0339344, 0.0622384, 0.0984113, 0.248343, 0.780398", \
            "0.0376, 0.0658037, 0.101777, 0.250596, 0.780415", \
            "0.048549, 0.076425, 0.110945, 0.257416, 0.785433" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.102624, 0.122871, 0.142995, 0.210918, 0.434729", \
            "0.105799, 0.125941, 0.146034, 0.213941, 0.437753", \
            "0.12858, 0.148532, 0.168547, 0.236456, 0.460328", \
            "0.19323, 0.214486, 0.235491, 0.304352, 0.528007", \
            "0.363618, 0.388977, 0.413284, 0.487529, 0.712561" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.027342, 0.0437641, 0.0629429, 0.1419, 0.43431", \
            "0.0275537, 0.0438558, 0.062984, 0.141929, 0.434315", \
            "0.0276734, 0.0440642, 0.0631723, 0.141971, 0.434318", \
            "0.0334231, 0.0496599, 0.0681646, 0.144035, 0.4344", \
            "0.0481984, 0.0660326, 0.0843523, 0.155049, 0.437543" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000135488, -0.000167779, -0.000167453, -0.000164975, -0.000166452", \
            "-0.000158321, -0.000158279, -0.000158268, -0.000158279, -0.000158281", \
            "-0.000154399, -0.000145731, -0.000143604, -0.000163598, -0.000160139", \
            "-0.000158282, -0.000158282, -0.000158282, -0.000158282, -0.000158281", \
            "-0.000158282, -0.000158282, -0.000158281, -0.000158281, -0.00015828" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000166781, 0.00016078, 0.00015643, 0.000153813, 0.00014245", \
            "0.00015833, 0.000158294, 0.000158286, 0.000158284, 0.000158283", \
            "0.000159179, 0.000155404, 0.000158737, 0.000159816, 0.000158638", \
            "0.000158279, 0.000158288, 0.000158281, 0.000158281, 0.000158281", \
            "0.000158281, 0.000158281, 0.000158281, 0.000158281, 0.000158281" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.0420333, 0.0419472, 0.0394043, 0.0420489, 0.0436596", \
            "0.0381715, 0.0390268, 0.0400913, 0.0421184, 0.0434349", \
            "0.0408609, 0.0414841, 0.0420466, 0.0445222, 0.045846", \
            "0.055885, 0.0549613, 0.0546561, 0.0550622, 0.0564625", \
            "0.12109, 0.118268, 0.116469, 0.113655, 0.11238" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0914226, 0.0915111, 0.0801336, 0.0728976, 0.0462403", \
            "0.0837546, 0.0836473, 0.083914, 0.0843616, 0.0845283", \
            "0.0838396, 0.0853057, 0.0839388, 0.0812756, 0.0800593", \
            "0.0998271, 0.0981211, 0.0974359, 0.0969552, 0.0969496", \
            "0.165389, 0.161386, 0.158945, 0.155494, 0.153339" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.164017, 0.189687, 0.218637, 0.328245, 0.703969", \
            "0.167338, 0.193013, 0.221949, 0.331546, 0.707267", \
            "0.192582, 0.218239, 0.24716, 0.356742, 0.732475", \
            "0.259355, 0.285007, 0.313872, 0.42338, 0.799189", \
            "0.44682, 0.472534, 0.501328, 0.610667, 0.986553" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0337563, 0.0622684, 0.0984682, 0.248376, 0.780393", \
            "0.0339055, 0.0622973, 0.0984784, 0.248377, 0.780398", \
            "0.0337937, 0.0623489, 0.0985227, 0.248393, 0.780393", \
            "0.0341461, 0.0626967, 0.0987717, 0.248444, 0.780394", \
            "0.0354823, 0.063741, 0.0995687, 0.248704, 0.780416" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.152567, 0.174312, 0.195325, 0.264089, 0.488031", \
            "0.156928, 0.178675, 0.199692, 0.26846, 0.492395", \
            "0.168111, 0.189846, 0.210858, 0.279615, 0.503558", \
            "0.171179, 0.192946, 0.213969, 0.282774, 0.506734", \
            "0.12111, 0.143057, 0.164248, 0.233223, 0.457248" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0318357, 0.0482035, 0.0665304, 0.143353, 0.434535", \
            "0.0320635, 0.048312, 0.0665994, 0.143396, 0.434536", \
            "0.0320145, 0.0483978, 0.0666329, 0.143382, 0.434545", \
            "0.0323143, 0.0486401, 0.0668818, 0.143513, 0.434553", \
            "0.0332945, 0.0496904, 0.0677582, 0.143924, 0.434658" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000151272, -0.000142656, -0.000145207, -0.000141235, -0.000134834", \
            "-0.000148123, -0.000148184, -0.000148188, -0.000148181, -0.000148182", \
            "-9.79453e-05, -0.000204487, -0.000155982, -0.000141216, -0.000145999", \
            "-0.000148173, -0.000148183, -0.000148181, -0.000148182, -0.000148183", \
            "-0.000148185, -0.000148182, -0.000148184, -0.000148184, -0.000148178" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000150584, 0.000150612, 0.000145202, 0.000142337, 0.000131277", \
            "0.000148165, 0.000148175, 0.000148177, 0.000148179, 0.00014818", \
            "0.000137284, 0.000145725, 0.000146976, 0.000147979, 0.000147578", \
            "0.000148182, 0.000148184, 0.000148186, 0.000148183, 0.000148183", \
            "0.000148183, 0.000148183, 0.000148183, 0.000148183, 0.000148184" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.123316, 0.124623, 0.116338, 0.111392, 0.0868603", \
            "0.117693, 0.118187, 0.119036, 0.121012, 0.122543", \
            "0.121715, 0.123078, 0.124263, 0.127286, 0.134762", \
            "0.136227, 0.136511, 0.137191, 0.139019, 0.140638", \
            "0.202333, 0.202152, 0.202468, 0.203869, 0.205539" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.10442, 0.104749, 0.0857542, 0.0739552, 0.030794", \
            "0.0966042, 0.0956251, 0.0954135, 0.0954118, 0.0954832", \
            "0.0979657, 0.0972386, 0.0967401, 0.0957814, 0.0981978", \
            "0.112691, 0.111574, 0.11128, 0.111229, 0.111322", \
            "0.178346, 0.17695, 0.176464, 0.17621, 0.176281" \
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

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
      value : -0;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 30.81;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : -0;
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

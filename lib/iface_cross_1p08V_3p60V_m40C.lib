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
      capacitance : 0.00980898;
      fall_capacitance : 0.00979704;
      rise_capacitance : 0.00982092;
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
            "0.512882, 0.557744, 0.599415, 0.75879, 1.34565", \
            "0.523912, 0.568806, 0.610477, 0.769837, 1.3567", \
            "0.561691, 0.606553, 0.648218, 0.807615, 1.39466", \
            "0.689096, 0.733962, 0.775648, 0.935192, 1.52267", \
            "1.20411, 1.24898, 1.2907, 1.45043, 2.0381" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0712891, 0.106284, 0.152804, 0.378054, 1.21731", \
            "0.0713462, 0.106366, 0.15286, 0.378064, 1.21731", \
            "0.0713168, 0.10637, 0.152833, 0.378062, 1.21731", \
            "0.0712728, 0.106299, 0.152812, 0.378054, 1.21732", \
            "0.0712609, 0.106209, 0.152736, 0.378052, 1.21731" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.419076, 0.455389, 0.492386, 0.626686, 1.0906", \
            "0.420258, 0.456567, 0.49357, 0.627861, 1.09178", \
            "0.44257, 0.478744, 0.5157, 0.649939, 1.11386", \
            "0.514054, 0.550188, 0.587104, 0.72128, 1.18522", \
            "0.662665, 0.698846, 0.735756, 0.869951, 1.33397" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.041943, 0.0727034, 0.110264, 0.273229, 0.872475", \
            "0.0420964, 0.0728037, 0.110312, 0.273236, 0.872478", \
            "0.0420913, 0.0728389, 0.110325, 0.273244, 0.872476", \
            "0.0421216, 0.0728582, 0.110347, 0.273249, 0.872475", \
            "0.0425575, 0.0731771, 0.110638, 0.273408, 0.872479" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000424914, -0.000411302, -0.000549577, -0.000639544, -0.000968588", \
            "-0.00054756, -0.000547521, -0.000547492, -0.000547447, -0.000547423", \
            "-0.000649198, -0.000646544, -0.000645513, -0.000629414, -0.000564349", \
            "-0.000755241, -0.00075524, -0.00075524, -0.000755239, -0.000755239", \
            "-0.000619537, -0.000607228, -0.000606287, -0.000612251, -0.000616812" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0117157, 0.0117306, 0.0115651, 0.0114606, 0.0110936", \
            "0.0115773, 0.0115774, 0.0115774, 0.0115775, 0.0115775", \
            "0.0115158, 0.0115206, 0.0115232, 0.0115387, 0.0116079", \
            "0.0114478, 0.0114478, 0.0114478, 0.0114478, 0.0114478", \
            "0.011661, 0.011661, 0.011661, 0.0116609, 0.0116609" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.298999, 0.293646, 0.288094, 0.277584, 0.263003", \
            "0.298301, 0.292805, 0.288597, 0.278769, 0.267098", \
            "0.296374, 0.290849, 0.286878, 0.277119, 0.26538", \
            "0.302517, 0.297014, 0.292821, 0.283136, 0.271951", \
            "0.359164, 0.352366, 0.348508, 0.339011, 0.328091" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.152795, 0.150775, 0.149903, 0.148937, 0.147607", \
            "0.149088, 0.147035, 0.146199, 0.145359, 0.144601", \
            "0.144132, 0.141471, 0.141518, 0.142476, 0.143653", \
            "0.142876, 0.140735, 0.139845, 0.13893, 0.138205", \
            "0.147027, 0.144782, 0.143809, 0.142791, 0.142139" \
          );
        }
      }
    }
  }
  cell (iface_lsup_2) {
    area : 54.432;
    cell_leakage_power : 8.52707;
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
      value : 0.631083;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 4.10382;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.194996;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00981881;
      fall_capacitance : 0.00980612;
      rise_capacitance : 0.00983149;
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
      max_transition : 0.630435;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.584576, 0.614816, 0.642123, 0.725282, 1.01351", \
            "0.595447, 0.625673, 0.653022, 0.736191, 1.02441", \
            "0.630284, 0.660499, 0.687788, 0.770937, 1.05925", \
            "0.750701, 0.780902, 0.808204, 0.891381, 1.17994", \
            "1.25759, 1.28778, 1.31509, 1.39833, 1.68713" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0644488, 0.08494, 0.107589, 0.20794, 0.630428", \
            "0.0644665, 0.0849831, 0.107667, 0.207988, 0.630435", \
            "0.0645741, 0.0850005, 0.107657, 0.207965, 0.63043", \
            "0.0644013, 0.0848834, 0.107594, 0.207944, 0.630433", \
            "0.0643836, 0.0849113, 0.107537, 0.207893, 0.630434" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.434242, 0.458385, 0.482221, 0.558572, 0.795138", \
            "0.437076, 0.461186, 0.485028, 0.561402, 0.79797", \
            "0.460319, 0.484311, 0.508095, 0.584401, 0.820948", \
            "0.531811, 0.555787, 0.579545, 0.655781, 0.892289", \
            "0.681798, 0.705826, 0.729599, 0.80585, 1.04238" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0396996, 0.0581023, 0.0779031, 0.153982, 0.44617", \
            "0.039861, 0.058193, 0.0779671, 0.154011, 0.446176", \
            "0.0398631, 0.0582007, 0.0779924, 0.154013, 0.446176", \
            "0.0398524, 0.058207, 0.078014, 0.154016, 0.446175", \
            "0.0402096, 0.0586147, 0.0783656, 0.154339, 0.446255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000422243, -0.000408343, -0.000549243, -0.000640839, -0.000974008", \
            "-0.000546168, -0.000546144, -0.000546121, -0.000546075, -0.000546043", \
            "-0.000654443, -0.000647225, -0.000644319, -0.000620228, -0.000551418", \
            "-0.000754553, -0.00075455, -0.000754549, -0.000754549, -0.000754549", \
            "-0.000612801, -0.000615657, -0.000610776, -0.000606109, -0.000613926" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0117184, 0.0117346, 0.0115605, 0.0114491, 0.011059", \
            "0.0115776, 0.0115776, 0.0115777, 0.0115777, 0.0115778", \
            "0.0115158, 0.0115177, 0.011523, 0.0115425, 0.011618", \
            "0.0114473, 0.0114473, 0.0114473, 0.0114473, 0.0114473", \
            "0.0116604, 0.0116604, 0.0116604, 0.0116604, 0.0116603" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.392341, 0.383539, 0.376127, 0.360444, 0.332761", \
            "0.391564, 0.382663, 0.376484, 0.361475, 0.336489", \
            "0.38789, 0.379081, 0.373491, 0.357898, 0.332481", \
            "0.389372, 0.380476, 0.374282, 0.359324, 0.334861", \
            "0.440225, 0.432313, 0.425527, 0.410706, 0.38598" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.189961, 0.18469, 0.181518, 0.177403, 0.174132", \
            "0.186979, 0.181695, 0.178601, 0.174478, 0.171642", \
            "0.182445, 0.17728, 0.173973, 0.170259, 0.167583", \
            "0.181103, 0.175742, 0.172595, 0.168362, 0.165476", \
            "0.185955, 0.180493, 0.177243, 0.17278, 0.169772" \
          );
        }
      }
    }
  }
  cell (iface_lsdn_1) {
    area : 54.432;
    cell_leakage_power : 9.71549;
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
      value : 7.2638;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 12.1672;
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
      capacitance : 0.0047495;
      fall_capacitance : 0.00475075;
      rise_capacitance : 0.00474825;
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
      max_transition : 0.546602;
      related_ground_pin : VSS;
      related_power_pin : VDDL;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.047313, 0.0626129, 0.0793126, 0.143083, 0.365754", \
            "0.051347, 0.0663299, 0.0831211, 0.147315, 0.370201", \
            "0.0500426, 0.0676202, 0.0871484, 0.152632, 0.375759", \
            "0.00698747, 0.0248736, 0.0435679, 0.112526, 0.342877", \
            "-0.217627, -0.196183, -0.176117, -0.107687, 0.12076" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0170598, 0.0347925, 0.0571531, 0.147769, 0.46632", \
            "0.0173751, 0.0349387, 0.0572198, 0.147801, 0.466336", \
            "0.021228, 0.0406134, 0.0622176, 0.148623, 0.466342", \
            "0.0242478, 0.0414484, 0.0636418, 0.156269, 0.472393", \
            "0.034805, 0.0502193, 0.0699394, 0.156378, 0.476241" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.456085, 0.492177, 0.523379, 0.615772, 0.89151", \
            "0.420368, 0.456236, 0.487366, 0.579698, 0.855103", \
            "0.428053, 0.463871, 0.494917, 0.587001, 0.862061", \
            "0.558918, 0.594713, 0.625743, 0.717778, 0.992782", \
            "1.07851, 1.11431, 1.14533, 1.23729, 1.5123" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0672637, 0.0873228, 0.109364, 0.199054, 0.546581", \
            "0.0673238, 0.0873679, 0.109417, 0.199078, 0.546589", \
            "0.0673224, 0.0873712, 0.109407, 0.199102, 0.546596", \
            "0.0673092, 0.0873636, 0.109382, 0.199111, 0.546602", \
            "0.0673242, 0.0873703, 0.109418, 0.199132, 0.546601" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.00327732, -0.00288223, -0.00325516, -0.00377985, -0.00534212", \
            "-0.00335006, -0.00318494, -0.00310617, -0.00309085, -0.00316999", \
            "-0.00353217, -0.0033533, -0.00329015, -0.00322086, -0.00325832", \
            "-0.00371516, -0.00360502, -0.0035264, -0.00339561, -0.0033449", \
            "-0.00398267, -0.0039066, -0.00384581, -0.00372011, -0.00360071" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.014932, 0.015069, 0.0147864, 0.0146741, 0.0138544", \
            "0.0139989, 0.0140562, 0.0141201, 0.0143007, 0.0144933", \
            "0.0133472, 0.0134058, 0.0134775, 0.0136911, 0.0140213", \
            "0.0129164, 0.0129729, 0.0130353, 0.0132018, 0.0133594", \
            "0.0127315, 0.0127877, 0.0128505, 0.0130124, 0.0131939" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "-0.000677941, -0.000610567, -0.00103582, -0.00131225, -0.00232127", \
            "-0.000774449, -0.000774444, -0.000774437, -0.000774438, -0.000774438", \
            "-0.000774737, -0.0007748, -0.000775435, -0.000775389, -0.000773952", \
            "-0.000775044, -0.000775045, -0.000775045, -0.000775046, -0.00077505", \
            "-0.000775183, -0.000775195, -0.000775204, -0.000775197, -0.00077514" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000895027, 0.000939965, 0.0005658, 0.000315094, -0.000559925", \
            "0.000775434, 0.000775426, 0.000775419, 0.000775415, 0.000775414", \
            "0.00073532, 0.000729698, 0.000724549, 0.000705283, 0.000630765", \
            "0.000775269, 0.000775264, 0.000775263, 0.000775262, 0.000775262", \
            "0.000768118, 0.000767258, 0.000766554, 0.000763844, 0.000754702" \
          );
        }
      }
    }
  }
  cell (iface_isolo_1) {
    area : 54.432;
    cell_leakage_power : 0.859214;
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
      value : 0.620433;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "!A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.993099;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&!ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.825242;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.998081;
      when : "A&ISO";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0047614;
      fall_capacitance : 0.00476585;
      rise_capacitance : 0.00475694;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.00483802;
      fall_capacitance : 0.00483725;
      rise_capacitance : 0.00483879;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A&!ISO";
      max_capacitance : 0.1;
      max_transition : 0.584649;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0723974, 0.0916134, 0.113238, 0.194855, 0.474427", \
            "0.0755159, 0.0946773, 0.116239, 0.197803, 0.477425", \
            "0.0886035, 0.107642, 0.128891, 0.210008, 0.489723", \
            "0.101289, 0.12069, 0.142022, 0.223318, 0.503164", \
            "0.085119, 0.107514, 0.13042, 0.21288, 0.49489" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0252468, 0.0463638, 0.0731565, 0.184161, 0.578457", \
            "0.0254873, 0.0465003, 0.0731809, 0.184161, 0.578463", \
            "0.0267069, 0.047346, 0.0736764, 0.184239, 0.578461", \
            "0.0297921, 0.0502245, 0.076443, 0.186544, 0.578759", \
            "0.0403477, 0.0608332, 0.0857564, 0.193576, 0.584649" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0805371, 0.0979147, 0.115705, 0.178458, 0.390599", \
            "0.0844889, 0.101796, 0.119545, 0.182274, 0.394425", \
            "0.108374, 0.125433, 0.143046, 0.205701, 0.41789", \
            "0.167632, 0.185954, 0.204465, 0.267852, 0.479635", \
            "0.323387, 0.345457, 0.366981, 0.434954, 0.647443" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0222584, 0.0368231, 0.054351, 0.128339, 0.399599", \
            "0.0224181, 0.0369393, 0.0544085, 0.128373, 0.399607", \
            "0.0228206, 0.0373456, 0.05472, 0.12845, 0.399608", \
            "0.0285625, 0.0428834, 0.0595156, 0.130507, 0.399667", \
            "0.0425269, 0.0585082, 0.075209, 0.141144, 0.402621" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000257094, -0.000164842, -0.000137321, -0.000129776, -0.000143514", \
            "-0.000155436, -0.000155401, -0.000155384, -0.000155395, -0.000155401", \
            "-0.000162071, -0.000156486, -0.000155673, -0.000155662, -0.00015549", \
            "-0.000155405, -0.000155404, -0.000155404, -0.000155403, -0.000155403", \
            "-0.000155404, -0.000155404, -0.000155404, -0.000155403, -0.000155404" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000209318, 0.000174604, 0.000143933, 0.000145256, 0.000141478", \
            "0.000155456, 0.00015541, 0.000155407, 0.000155406, 0.000155406", \
            "0.000121828, 0.000147128, 0.000149541, 0.000152595, 0.000152348", \
            "0.000155402, 0.000155403, 0.000155408, 0.000155403, 0.000155403", \
            "0.000155402, 0.000155403, 0.000155403, 0.000155403, 0.000155405" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.0513292, 0.0567905, 0.0348572, 0.0197743, -0.0351226", \
            "0.0460955, 0.0465742, 0.04753, 0.0497961, 0.0515234", \
            "0.0533923, 0.051686, 0.0517209, 0.0533733, 0.0556272", \
            "0.0803542, 0.0785484, 0.0775543, 0.0767718, 0.0776626", \
            "0.191888, 0.1874, 0.184521, 0.179192, 0.175078" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.106604, 0.107918, 0.0945561, 0.0932127, 0.099015", \
            "0.0992494, 0.0991115, 0.0994514, 0.10011, 0.100427", \
            "0.112695, 0.107769, 0.109681, 0.110677, 0.127271", \
            "0.131913, 0.129371, 0.128167, 0.127014, 0.126779", \
            "0.243454, 0.237756, 0.234064, 0.228333, 0.22426" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.129355, 0.148479, 0.169994, 0.251561, 0.531301", \
            "0.133858, 0.152954, 0.174478, 0.256018, 0.535753", \
            "0.159515, 0.178627, 0.200112, 0.281633, 0.561382", \
            "0.221382, 0.240475, 0.261892, 0.343331, 0.62311", \
            "0.396493, 0.415688, 0.437044, 0.518212, 0.797963" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0255459, 0.046659, 0.0733591, 0.184199, 0.578457", \
            "0.0256217, 0.04674, 0.0734101, 0.184219, 0.578459", \
            "0.0258889, 0.0468011, 0.0733877, 0.184202, 0.578463", \
            "0.0261941, 0.0470488, 0.0735967, 0.184267, 0.578463", \
            "0.0273158, 0.0480762, 0.0743618, 0.184547, 0.578482" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.123665, 0.14199, 0.160223, 0.22324, 0.435337", \
            "0.127532, 0.145841, 0.164085, 0.227102, 0.439193", \
            "0.136795, 0.155113, 0.173327, 0.236335, 0.448432", \
            "0.137747, 0.156052, 0.174285, 0.237293, 0.449401", \
            "0.0872354, 0.105722, 0.124044, 0.187085, 0.39919" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0256589, 0.0399261, 0.0567283, 0.129095, 0.399683", \
            "0.025869, 0.0401348, 0.0568143, 0.129132, 0.399691", \
            "0.0259719, 0.0401686, 0.0567992, 0.129134, 0.399688", \
            "0.026125, 0.0404027, 0.0570294, 0.129212, 0.399705", \
            "0.0269314, 0.0412098, 0.0577947, 0.129495, 0.399773" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000110116, -0.000155316, -0.000149027, -0.000150794, -0.000127499", \
            "-0.000145481, -0.000145522, -0.000145502, -0.000145489, -0.000145491", \
            "-0.000493258, -0.00021152, -0.000134895, -0.000153292, -0.00017163", \
            "-0.000145484, -0.000145493, -0.000145493, -0.00014549, -0.00014549", \
            "-0.000145489, -0.000145492, -0.000145489, -0.000145489, -0.000145501" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000114209, 0.000122443, 0.000166614, 0.000184522, 0.000247191", \
            "0.000145459, 0.000145481, 0.000145485, 0.00014549, 0.000145492", \
            "0.000189435, 0.00014657, 0.000154687, 0.000149107, 0.000143882", \
            "0.000145484, 0.000145489, 0.000145489, 0.000145489, 0.000145489", \
            "0.000145484, 0.000145489, 0.000145489, 0.000145489, 0.000145489" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.146031, 0.147146, 0.14002, 0.136888, 0.114959", \
            "0.141248, 0.141424, 0.142174, 0.144321, 0.146205", \
            "0.176847, 0.187989, 0.191404, 0.2098, 0.272405", \
            "0.177117, 0.177011, 0.17751, 0.179365, 0.181318", \
            "0.290955, 0.290223, 0.290179, 0.291231, 0.2931" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.11239, 0.112653, 0.114614, 0.108828, 0.0944111", \
            "0.113674, 0.112494, 0.112237, 0.112283, 0.112449", \
            "0.114552, 0.11688, 0.108712, 0.109295, 0.134756", \
            "0.146235, 0.144858, 0.144469, 0.144421, 0.144628", \
            "0.259868, 0.258074, 0.257385, 0.25697, 0.257108" \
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

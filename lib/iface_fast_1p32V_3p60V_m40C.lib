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
      capacitance : 0.0106864;
      fall_capacitance : 0.0106732;
      rise_capacitance : 0.0106997;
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
            "0.0875195, 0.121896, 0.16272, 0.322154, 0.877886", \
            "0.0969798, 0.131353, 0.17218, 0.331635, 0.887356", \
            "0.134308, 0.168336, 0.208959, 0.368381, 0.924184", \
            "0.248613, 0.281464, 0.320659, 0.478152, 1.03317", \
            "0.584494, 0.620191, 0.657714, 0.810417, 1.36088" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0343223, 0.0746858, 0.127979, 0.345976, 1.11557", \
            "0.0345544, 0.074696, 0.127994, 0.345985, 1.11558", \
            "0.0344199, 0.0747412, 0.127976, 0.345971, 1.11557", \
            "0.0375753, 0.0756411, 0.128015, 0.345971, 1.11558", \
            "0.0495998, 0.0833982, 0.131245, 0.346084, 1.11558" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.201661, 0.232735, 0.263746, 0.373049, 0.748419", \
            "0.205932, 0.237017, 0.268023, 0.377314, 0.752692", \
            "0.227626, 0.258646, 0.289623, 0.398901, 0.774293", \
            "0.267513, 0.298491, 0.32944, 0.438728, 0.814168", \
            "0.334723, 0.365758, 0.39678, 0.506273, 0.882159" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0360628, 0.061847, 0.0926579, 0.225479, 0.717438", \
            "0.0362034, 0.0619752, 0.0927517, 0.225488, 0.717442", \
            "0.0362655, 0.0619527, 0.0927391, 0.22551, 0.717442", \
            "0.0364902, 0.0621559, 0.0928851, 0.225527, 0.717444", \
            "0.0364415, 0.062303, 0.0930558, 0.225725, 0.717722" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000733846, -0.000675142, -0.000976836, -0.00120088, -0.00200582", \
            "-0.000923919, -0.000923897, -0.000923865, -0.000923808, -0.000923777", \
            "-0.000873096, -0.000862071, -0.000857692, -0.000853071, -0.00082683", \
            "0.000266307, 0.000266305, 0.000266302, 0.0002663, 0.000266294", \
            "0.00631654, 0.00631663, 0.00631673, 0.00631691, 0.00631696" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0179546, 0.0178832, 0.0187401, 0.0192823, 0.0211866", \
            "0.0181418, 0.0181418, 0.0181415, 0.0181427, 0.0181427", \
            "0.0183847, 0.0183893, 0.0183861, 0.0183837, 0.018396", \
            "0.0198711, 0.0198711, 0.0198711, 0.0198712, 0.0198712", \
            "0.026484, 0.0264839, 0.0264839, 0.0264838, 0.0264838" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.137079, 0.137624, 0.123761, 0.11616, 0.0911141", \
            "0.13253, 0.131845, 0.131875, 0.132121, 0.13227", \
            "0.13768, 0.137457, 0.137638, 0.140236, 0.141574", \
            "0.175409, 0.173146, 0.171939, 0.170602, 0.170176", \
            "0.27927, 0.275078, 0.272206, 0.266922, 0.262703" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.119873, 0.118464, 0.112276, 0.107548, 0.0933178", \
            "0.114295, 0.112405, 0.111686, 0.110597, 0.109562", \
            "0.11258, 0.109573, 0.110061, 0.110996, 0.111939", \
            "0.111405, 0.109354, 0.10852, 0.10741, 0.106466", \
            "0.114749, 0.112668, 0.111828, 0.110803, 0.110025" \
          );
        }
      }
    }
  }
  cell (iface_lsup_2) {
    area : 54.432;
    cell_leakage_power : 44.1592;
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
      value : 3.05659;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 27.1474;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0.81918;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0106946;
      fall_capacitance : 0.0106806;
      rise_capacitance : 0.0107086;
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
      max_transition : 0.575108;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0967785, 0.116635, 0.137836, 0.218853, 0.499356", \
            "0.106037, 0.125922, 0.147119, 0.228132, 0.508641", \
            "0.142253, 0.162061, 0.183165, 0.263977, 0.544501", \
            "0.25733, 0.276614, 0.296968, 0.375864, 0.654852", \
            "0.602747, 0.625556, 0.647305, 0.722955, 0.996118" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0292728, 0.0487452, 0.0738531, 0.182396, 0.575028", \
            "0.0295444, 0.0488427, 0.0738868, 0.182412, 0.57503", \
            "0.029304, 0.0487711, 0.0738768, 0.182362, 0.575036", \
            "0.0308279, 0.0493784, 0.0740606, 0.182284, 0.575032", \
            "0.0433096, 0.0613187, 0.0825972, 0.183461, 0.575108" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.216779, 0.238001, 0.258735, 0.3236, 0.518177", \
            "0.220196, 0.241407, 0.262135, 0.326977, 0.52155", \
            "0.241479, 0.262607, 0.283292, 0.348092, 0.542661", \
            "0.281597, 0.30273, 0.32337, 0.388116, 0.582688", \
            "0.348882, 0.370065, 0.390777, 0.455691, 0.650562" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0357741, 0.0515281, 0.0681608, 0.131038, 0.37158", \
            "0.0359917, 0.0516118, 0.0682622, 0.131075, 0.371592", \
            "0.0358204, 0.0516571, 0.0682382, 0.131107, 0.371585", \
            "0.0360534, 0.0517721, 0.0683951, 0.131145, 0.3716", \
            "0.0361358, 0.0519731, 0.068607, 0.131427, 0.371971" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000586785, -0.000549257, -0.00111558, -0.00147152, -0.00276655", \
            "-0.000922181, -0.00092217, -0.000922151, -0.000922096, -0.000922056", \
            "-0.000881321, -0.000864713, -0.000875152, -0.000873689, -0.000862478", \
            "0.000266486, 0.000266481, 0.00026648, 0.000266472, 0.000266463", \
            "0.00631693, 0.00631701, 0.0063171, 0.00631729, 0.00631737" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0179535, 0.0178815, 0.0187454, 0.0192897, 0.0212051", \
            "0.0181429, 0.0181429, 0.0181429, 0.0181426, 0.0181427", \
            "0.0183917, 0.0183838, 0.0183825, 0.0183832, 0.0183867", \
            "0.0198703, 0.0198703, 0.0198703, 0.0198703, 0.0198703", \
            "0.0264832, 0.0264832, 0.0264831, 0.0264831, 0.026483" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.161872, 0.157121, 0.16466, 0.169006, 0.190354", \
            "0.164431, 0.161319, 0.159904, 0.158843, 0.158857", \
            "0.168838, 0.166443, 0.163676, 0.162044, 0.164351", \
            "0.207574, 0.203606, 0.201024, 0.196815, 0.194402", \
            "0.328772, 0.321922, 0.31723, 0.307164, 0.295321" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.160942, 0.1558, 0.147324, 0.139797, 0.124107", \
            "0.154798, 0.149171, 0.145876, 0.141533, 0.137902", \
            "0.152033, 0.145822, 0.142825, 0.138289, 0.134412", \
            "0.151945, 0.146207, 0.142788, 0.138212, 0.134608", \
            "0.155581, 0.149819, 0.146364, 0.141752, 0.138273" \
          );
        }
      }
    }
  }
  cell (iface_lsdn_1) {
    area : 54.432;
    cell_leakage_power : 88.3891;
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
      value : 119.154;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 57.6245;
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
      capacitance : 0.00491761;
      fall_capacitance : 0.00492215;
      rise_capacitance : 0.00491307;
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
      max_transition : 0.299144;
      related_ground_pin : VSS;
      related_power_pin : VDDL;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0359301, 0.046034, 0.056722, 0.0962912, 0.232809", \
            "0.0398221, 0.0496659, 0.0603375, 0.100101, 0.236758", \
            "0.0325752, 0.0440359, 0.0559938, 0.0989652, 0.235945", \
            "-0.0218549, -0.00906694, 0.00329174, 0.0457209, 0.187107", \
            "-0.28629, -0.269524, -0.25456, -0.209977, -0.0708312" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.012039, 0.0228807, 0.0366044, 0.0930783, 0.293057", \
            "0.0124425, 0.0229783, 0.0367377, 0.0930996, 0.293091", \
            "0.0158142, 0.026782, 0.0408798, 0.0963299, 0.29311", \
            "0.020202, 0.0306104, 0.0432178, 0.0982363, 0.299144", \
            "0.0326658, 0.0433479, 0.0546162, 0.103181, 0.298887" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.189294, 0.206406, 0.222067, 0.268092, 0.399646", \
            "0.183638, 0.20068, 0.216314, 0.262255, 0.393705", \
            "0.217164, 0.2342, 0.249818, 0.295669, 0.427041", \
            "0.353198, 0.370218, 0.385824, 0.43163, 0.563004", \
            "0.851506, 0.868403, 0.883942, 0.929634, 1.06099" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0322809, 0.0434461, 0.0551844, 0.0996133, 0.268846", \
            "0.0324018, 0.0435489, 0.0552056, 0.099686, 0.268859", \
            "0.0323974, 0.0435529, 0.0552239, 0.0997055, 0.268863", \
            "0.0323979, 0.0435822, 0.0552322, 0.0997007, 0.268872", \
            "0.0336722, 0.0445675, 0.0560428, 0.100091, 0.268935" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.0031322, -0.00314617, -0.00190617, -0.00101511, 0.00139202", \
            "-0.00316256, -0.00294318, -0.00278597, -0.00264121, -0.0026782", \
            "-0.00348673, -0.00335198, -0.00319385, -0.00300733, -0.00298683", \
            "-0.00375598, -0.00374569, -0.00368402, -0.00350347, -0.00334304", \
            "-0.00359111, -0.00386241, -0.00393842, -0.00393449, -0.00379584" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0204912, 0.0203001, 0.0195308, 0.0191425, 0.016994", \
            "0.0191367, 0.0188814, 0.018869, 0.0190396, 0.0191906", \
            "0.0184036, 0.0181609, 0.0181296, 0.0183906, 0.0188359", \
            "0.0178105, 0.0175549, 0.0175384, 0.0176648, 0.0178094", \
            "0.0178234, 0.0175175, 0.0174378, 0.0174143, 0.017649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "-0.000435464, -0.000388516, -0.000997875, -0.00139464, -0.00283592", \
            "-0.000630253, -0.000630268, -0.000630302, -0.000630344, -0.000630373", \
            "-0.00063048, -0.000630481, -0.000630652, -0.000631624, -0.000631524", \
            "-0.000632861, -0.000632856, -0.000632856, -0.000632856, -0.000632857", \
            "-0.00063298, -0.000632988, -0.000632997, -0.000632989, -0.000632935" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000844981, 0.000912567, 0.000275512, -0.000142265, -0.00161138", \
            "0.000634523, 0.000634457, 0.000634438, 0.000634428, 0.000634428", \
            "0.000569287, 0.000562631, 0.000551288, 0.000519786, 0.000395581", \
            "0.000633076, 0.000633072, 0.000633069, 0.000633069, 0.000633069", \
            "0.00062382, 0.000623478, 0.000621681, 0.000612431, 0.000593737" \
          );
        }
      }
    }
  }
  cell (iface_isolo_1) {
    area : 54.432;
    cell_leakage_power : 4.2234;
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
      value : 3.01616;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "!A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 4.92645;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&!ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 4.00828;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 4.94271;
      when : "A&ISO";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00495424;
      fall_capacitance : 0.00495836;
      rise_capacitance : 0.00495011;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.00503231;
      fall_capacitance : 0.00503199;
      rise_capacitance : 0.00503263;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A&!ISO";
      max_capacitance : 0.1;
      max_transition : 0.53963;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0647284, 0.0823327, 0.102264, 0.177508, 0.435125", \
            "0.0678138, 0.0853713, 0.105222, 0.180414, 0.438094", \
            "0.0783712, 0.0960272, 0.115633, 0.190321, 0.448039", \
            "0.0831347, 0.100885, 0.120542, 0.195376, 0.453363", \
            "0.0403169, 0.060765, 0.0818194, 0.158305, 0.419878" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0229459, 0.0423893, 0.067018, 0.169016, 0.531141", \
            "0.0232079, 0.0425057, 0.0670531, 0.16904, 0.531145", \
            "0.0245846, 0.0438479, 0.0679719, 0.169127, 0.531148", \
            "0.027738, 0.0466935, 0.0707537, 0.171882, 0.531861", \
            "0.0385488, 0.0570279, 0.0802946, 0.180352, 0.53963" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.0728019, 0.0877736, 0.102897, 0.154925, 0.329041", \
            "0.0769883, 0.0918672, 0.106947, 0.158949, 0.333068", \
            "0.10203, 0.116672, 0.13163, 0.183532, 0.357641", \
            "0.164969, 0.181032, 0.196998, 0.249781, 0.423511", \
            "0.336455, 0.356338, 0.375465, 0.43432, 0.610365" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0200545, 0.0322631, 0.0467822, 0.107538, 0.332497", \
            "0.0203169, 0.0324333, 0.0469298, 0.107571, 0.332508", \
            "0.0206655, 0.033066, 0.0473348, 0.107678, 0.332504", \
            "0.0269911, 0.0391146, 0.0526903, 0.110209, 0.332646", \
            "0.0419546, 0.0559619, 0.0702437, 0.124038, 0.337235" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000123026, -0.000124496, -0.000202928, -0.000219475, -0.00023209", \
            "-0.000189854, -0.000189898, -0.000189937, -0.000189938, -0.000189934", \
            "-0.000212305, -0.000189389, -0.000189226, -0.000189932, -0.000189868", \
            "-0.000189938, -0.000189938, -0.000189938, -0.000189938, -0.000189938", \
            "-0.000189938, -0.000189938, -0.000189938, -0.000189937, -0.000189938" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000145041, 0.000170526, 0.000197469, 0.000193183, 0.000181287", \
            "0.00019004, 0.000189978, 0.000189968, 0.000189953, 0.000189945", \
            "0.000197656, 0.000170192, 0.000181636, 0.00019283, 0.00020103", \
            "0.000189931, 0.000189937, 0.00018994, 0.000189937, 0.000189937", \
            "0.000189937, 0.000189937, 0.000189937, 0.000189937, 0.00018994" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.0417408, 0.035546, 0.0669342, 0.0899845, 0.16032", \
            "0.0471605, 0.047556, 0.0485084, 0.050879, 0.0527662", \
            "0.0593407, 0.0554588, 0.0550152, 0.0563369, 0.0583342", \
            "0.0925412, 0.0902217, 0.088878, 0.0874463, 0.0879214", \
            "0.233403, 0.227717, 0.224168, 0.21741, 0.211539" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.110195, 0.112546, 0.0991877, 0.0818069, 0.0254618", \
            "0.103722, 0.103069, 0.103136, 0.103411, 0.103474", \
            "0.0977276, 0.117673, 0.114604, 0.100743, 0.0278941", \
            "0.14766, 0.144185, 0.142331, 0.140066, 0.138994", \
            "0.289809, 0.282891, 0.277943, 0.269791, 0.263224" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.117449, 0.134946, 0.154753, 0.229921, 0.487698", \
            "0.122409, 0.139927, 0.159719, 0.23487, 0.492632", \
            "0.149414, 0.166895, 0.186664, 0.261785, 0.519569", \
            "0.216421, 0.233869, 0.253542, 0.328557, 0.586358", \
            "0.411421, 0.42896, 0.448583, 0.523271, 0.78099" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.023241, 0.0427269, 0.067262, 0.169069, 0.531142", \
            "0.0236388, 0.0428003, 0.0672767, 0.169087, 0.531142", \
            "0.0236416, 0.0428069, 0.0673335, 0.16909, 0.531145", \
            "0.0240266, 0.0430697, 0.0675556, 0.169163, 0.531145", \
            "0.0250643, 0.0443182, 0.0685038, 0.169493, 0.531189" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.110207, 0.126391, 0.142259, 0.194808, 0.368854", \
            "0.113766, 0.12996, 0.145852, 0.198405, 0.372443", \
            "0.119813, 0.136004, 0.151855, 0.204387, 0.378425", \
            "0.111828, 0.128048, 0.143941, 0.196508, 0.37055", \
            "0.0320888, 0.0485052, 0.0645678, 0.117253, 0.291275" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0235694, 0.0359994, 0.0498424, 0.108615, 0.332602", \
            "0.0239714, 0.0362122, 0.0500246, 0.10866, 0.332615", \
            "0.0237822, 0.0362608, 0.049916, 0.108653, 0.332608", \
            "0.0240438, 0.0365997, 0.0502481, 0.108762, 0.332628", \
            "0.0252229, 0.0377483, 0.0513428, 0.109229, 0.332721" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000141401, -0.000117886, -0.000203636, -0.000210253, -0.000255729", \
            "-0.000177882, -0.000177859, -0.000177822, -0.000177813, -0.000177817", \
            "-0.000243157, -3.68189e-05, -9.56943e-05, -0.000180653, -0.000167771", \
            "-0.000177836, -0.000177822, -0.00017782, -0.000177821, -0.00017782", \
            "-0.000177813, -0.00017782, -0.000177821, -0.000177819, -0.000177818" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000181578, 0.000183989, 0.00016719, 0.000157415, 0.000109339", \
            "0.000177795, 0.000177809, 0.00017781, 0.000177815, 0.000177817", \
            "7.89449e-05, 0.000178929, 0.000186194, 0.000174611, 0.000171744", \
            "0.000177824, 0.00017782, 0.00017782, 0.000177821, 0.00017782", \
            "0.000177819, 0.00017782, 0.00017782, 0.00017782, 0.00017782" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.145912, 0.144044, 0.153568, 0.160554, 0.17947", \
            "0.145787, 0.14583, 0.146539, 0.148738, 0.150738", \
            "0.144377, 0.141903, 0.139384, 0.136234, 0.112183", \
            "0.192905, 0.192574, 0.192957, 0.194749, 0.196811", \
            "0.337904, 0.336785, 0.336481, 0.33717, 0.338982" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.121599, 0.120796, 0.118157, 0.109991, 0.101784", \
            "0.121031, 0.119198, 0.11855, 0.117979, 0.117666", \
            "0.136413, 0.12644, 0.11987, 0.134255, 0.170481", \
            "0.164517, 0.162433, 0.161606, 0.160874, 0.160568", \
            "0.308225, 0.305632, 0.304422, 0.303165, 0.302668" \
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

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
      capacitance : 0.0095676;
      fall_capacitance : 0.00955721;
      rise_capacitance : 0.00957799;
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
            "0.467888, 0.574477, 0.671306, 1.02077, 2.26079", \
            "0.478393, 0.584996, 0.681842, 1.03132, 2.27134", \
            "0.5149, 0.621297, 0.718058, 1.06769, 2.30781", \
            "0.632185, 0.737842, 0.834266, 1.18419, 2.42479", \
            "1.1111, 1.2151, 1.31055, 1.65983, 2.90048" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.157229, 0.238464, 0.335329, 0.810827, 2.60384", \
            "0.157284, 0.238517, 0.335343, 0.81083, 2.60385", \
            "0.15656, 0.23787, 0.334924, 0.810792, 2.60384", \
            "0.154152, 0.235756, 0.333531, 0.810678, 2.60384", \
            "0.149423, 0.23184, 0.331207, 0.81054, 2.60385" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.587741, 0.653311, 0.716887, 0.929905, 1.63514", \
            "0.590586, 0.656216, 0.719814, 0.932864, 1.63811", \
            "0.611152, 0.676675, 0.740244, 0.953298, 1.65858", \
            "0.683463, 0.748866, 0.812364, 1.0254, 1.73072", \
            "0.852828, 0.918275, 0.981749, 1.19483, 1.90028" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.076604, 0.130545, 0.192184, 0.446718, 1.39349", \
            "0.0767072, 0.130601, 0.192236, 0.446731, 1.3935", \
            "0.0766743, 0.130639, 0.19226, 0.446745, 1.39349", \
            "0.0767048, 0.130655, 0.192293, 0.446751, 1.39349", \
            "0.0772934, 0.131056, 0.192591, 0.446824, 1.39349" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000291922, -0.000281875, -0.000374123, -0.000434978, -0.000656531", \
            "-0.000382706, -0.000382589, -0.000382532, -0.000382466, -0.000382435", \
            "-0.000472446, -0.0004685, -0.000464382, -0.000450096, -0.00040717", \
            "-0.000491101, -0.0004911, -0.000491101, -0.000491103, -0.000491102", \
            "5.13473e-05, 5.14024e-05, 5.14695e-05, 5.16076e-05, 5.16897e-05" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0113346, 0.0113366, 0.0113192, 0.011308, 0.0112685", \
            "0.0112464, 0.0112466, 0.0112467, 0.0112467, 0.0112467", \
            "0.0111925, 0.0111969, 0.0112026, 0.0112264, 0.0113152", \
            "0.0111841, 0.0111841, 0.0111841, 0.0111841, 0.0111841", \
            "0.0117745, 0.0117743, 0.0117743, 0.0117743, 0.0117744" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.141064, 0.137559, 0.134816, 0.131658, 0.128027", \
            "0.140628, 0.137057, 0.135168, 0.13251, 0.130682", \
            "0.139785, 0.136236, 0.134357, 0.131708, 0.129761", \
            "0.140385, 0.13693, 0.135112, 0.132615, 0.130947", \
            "0.159809, 0.156501, 0.154695, 0.152076, 0.150425" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0834791, 0.0827217, 0.0826621, 0.0824253, 0.0822463", \
            "0.0822262, 0.0815006, 0.0813077, 0.0809815, 0.0804949", \
            "0.0797797, 0.0790284, 0.0788237, 0.0784968, 0.0780351", \
            "0.0777652, 0.0769815, 0.076753, 0.07642, 0.0759626", \
            "0.0778634, 0.0770677, 0.0767917, 0.0764113, 0.0760148" \
          );
        }
      }
    }
  }
  cell (iface_lsup_2) {
    area : 54.432;
    cell_leakage_power : 407.28;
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
      value : 171.077;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 420.95;
      when : "A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 122.841;
      when : "A";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00957629;
      fall_capacitance : 0.00956553;
      rise_capacitance : 0.00958706;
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
      max_transition : 1.33602;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.529691, 0.599569, 0.664066, 0.851704, 1.47118", \
            "0.540257, 0.610131, 0.674639, 0.862287, 1.48177", \
            "0.57628, 0.646006, 0.710416, 0.897997, 1.51765", \
            "0.689453, 0.758662, 0.822751, 1.01006, 1.63021", \
            "1.15667, 1.22495, 1.28842, 1.47495, 2.09504" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.144851, 0.194482, 0.24418, 0.448027, 1.33602", \
            "0.144912, 0.194532, 0.244235, 0.448046, 1.33602", \
            "0.144303, 0.193908, 0.243638, 0.447766, 1.33602", \
            "0.142069, 0.191743, 0.241616, 0.446831, 1.33601", \
            "0.138231, 0.187951, 0.238137, 0.44543, 1.33599" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.615748, 0.660587, 0.703676, 0.834194, 1.20166", \
            "0.619239, 0.664116, 0.707241, 0.83779, 1.20528", \
            "0.64075, 0.685502, 0.728577, 0.859107, 1.22662", \
            "0.713044, 0.757721, 0.800725, 0.931156, 1.29868", \
            "0.883107, 0.927757, 0.970733, 1.10107, 1.46863" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0736005, 0.106873, 0.14144, 0.265999, 0.718857", \
            "0.0736405, 0.106912, 0.141481, 0.266024, 0.718864", \
            "0.0737213, 0.106942, 0.141515, 0.26605, 0.718868", \
            "0.073715, 0.106954, 0.141522, 0.266072, 0.718871", \
            "0.0739344, 0.107156, 0.141718, 0.2662, 0.71889" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000289157, -0.000278805, -0.000374886, -0.000437958, -0.00066771", \
            "-0.000381077, -0.000380992, -0.000380936, -0.000380855, -0.000380812", \
            "-0.00047028, -0.000466063, -0.000461731, -0.000446734, -0.000401457", \
            "-0.000490523, -0.000490523, -0.000490523, -0.000490524, -0.000490525", \
            "5.18646e-05, 5.19126e-05, 5.19756e-05, 5.21096e-05, 5.21788e-05" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.011337, 0.01134, 0.0113155, 0.0112993, 0.0112424", \
            "0.011247, 0.0112472, 0.0112473, 0.0112474, 0.0112475", \
            "0.0111928, 0.0111972, 0.0112029, 0.0112268, 0.011316", \
            "0.0111837, 0.0111837, 0.0111837, 0.0111837, 0.0111837", \
            "0.0117728, 0.0117737, 0.0117738, 0.0117738, 0.0117739" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.182191, 0.175611, 0.170535, 0.162557, 0.15393", \
            "0.18179, 0.175138, 0.170881, 0.163398, 0.156576", \
            "0.180727, 0.174101, 0.16986, 0.162406, 0.155566", \
            "0.17995, 0.173437, 0.169294, 0.162052, 0.155584", \
            "0.19642, 0.190108, 0.18611, 0.178999, 0.172465" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.10543, 0.102763, 0.101344, 0.0997265, 0.0983885", \
            "0.104273, 0.101616, 0.100192, 0.0985567, 0.0971795", \
            "0.102013, 0.0993284, 0.0978926, 0.0962385, 0.0948811", \
            "0.0999793, 0.0972736, 0.0958155, 0.094116, 0.0927589", \
            "0.100357, 0.0975266, 0.0959792, 0.0941466, 0.0928213" \
          );
        }
      }
    }
  }
  cell (iface_lsdn_1) {
    area : 54.432;
    cell_leakage_power : 265.542;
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
      value : 427.301;
      when : "!A";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 0;
      when : "!A";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 103.782;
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
      capacitance : 0.00459009;
      fall_capacitance : 0.00459267;
      rise_capacitance : 0.0045875;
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
      max_transition : 0.726285;
      related_ground_pin : VSS;
      related_power_pin : VDDL;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.0764979, 0.100642, 0.126524, 0.22361, 0.560333", \
            "0.0823932, 0.106299, 0.132204, 0.229559, 0.566335", \
            "0.100287, 0.124359, 0.150469, 0.248575, 0.585822", \
            "0.0928084, 0.121214, 0.150651, 0.257416, 0.59593", \
            "-0.0462838, -0.0124397, 0.0194461, 0.125755, 0.474146" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.028352, 0.054928, 0.0884667, 0.225158, 0.707483", \
            "0.0283692, 0.0550173, 0.0885035, 0.225164, 0.707486", \
            "0.0307696, 0.0559938, 0.0889289, 0.225188, 0.70749", \
            "0.0387255, 0.0659272, 0.100037, 0.234987, 0.70763", \
            "0.0548133, 0.0799897, 0.110698, 0.241663, 0.726285" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.565815, 0.612892, 0.653947, 0.771766, 1.10506", \
            "0.540527, 0.587497, 0.628573, 0.746439, 1.07957", \
            "0.530986, 0.577745, 0.618651, 0.736201, 1.06899", \
            "0.638711, 0.685458, 0.726349, 0.843781, 1.17643", \
            "1.12417, 1.17092, 1.21179, 1.3291, 1.66172" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.090899, 0.11776, 0.145365, 0.251792, 0.66267", \
            "0.0909178, 0.117796, 0.145395, 0.251816, 0.662683", \
            "0.0909471, 0.117805, 0.145393, 0.25184, 0.6627", \
            "0.0909517, 0.117796, 0.145411, 0.251872, 0.662708", \
            "0.0909168, 0.117796, 0.145411, 0.251924, 0.66272" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.00163974, -0.00146521, -0.00141101, -0.00144317, -0.00161002", \
            "-0.00170148, -0.00151146, -0.00142371, -0.00140494, -0.00148403", \
            "-0.00183677, -0.00173944, -0.00165579, -0.00155076, -0.00156457", \
            "-0.00207421, -0.00197532, -0.0018966, -0.00175302, -0.00169494", \
            "-0.0023172, -0.00227535, -0.0022274, -0.00210707, -0.00198275" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0132582, 0.0132716, 0.0130989, 0.0130924, 0.0127532", \
            "0.0127213, 0.0126868, 0.0127139, 0.0128563, 0.0130169", \
            "0.0120388, 0.0120037, 0.0120345, 0.0121925, 0.012424", \
            "0.0115341, 0.0114972, 0.011522, 0.0116466, 0.0117692", \
            "0.0112721, 0.0112348, 0.0112589, 0.0113722, 0.0115086" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "-0.000351719, -0.000320761, -0.000646297, -0.000856442, -0.00162347", \
            "-0.000448639, -0.00044867, -0.000448684, -0.000448709, -0.000448723", \
            "-0.000448192, -0.000447687, -0.000447442, -0.000446173, -0.000441482", \
            "-0.000449364, -0.000449364, -0.000449365, -0.000449367, -0.000449369", \
            "-0.000449434, -0.000449442, -0.00044945, -0.00044945, -0.000449408" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000503088, 0.000529161, 0.000360718, 0.000305805, 0.000122415", \
            "0.000450064, 0.000450044, 0.000450038, 0.000450035, 0.000450036", \
            "0.000433335, 0.000431584, 0.000429884, 0.000423352, 0.000396387", \
            "0.000449487, 0.000449484, 0.000449483, 0.000449483, 0.000449483", \
            "0.000445544, 0.000445073, 0.000444668, 0.000443165, 0.000438106" \
          );
        }
      }
    }
  }
  cell (iface_isolo_1) {
    area : 54.432;
    cell_leakage_power : 152.927;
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
      value : 135.057;
      when : "!A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "!A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 147.49;
      when : "!A&ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&!ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 167.266;
      when : "A&!ISO";
      related_pg_pin : VDDH;
    }
    leakage_power () {
      value : 0;
      when : "A&ISO";
      related_pg_pin : VDDL;
    }
    leakage_power () {
      value : 161.898;
      when : "A&ISO";
      related_pg_pin : VDDH;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00455402;
      fall_capacitance : 0.00455494;
      rise_capacitance : 0.0045531;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      capacitance : 0.0046326;
      fall_capacitance : 0.00463075;
      rise_capacitance : 0.00463446;
      max_transition : 1;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A&!ISO";
      max_capacitance : 0.1;
      max_transition : 1.23373;
      related_ground_pin : VSS;
      related_power_pin : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.132311, 0.172744, 0.218101, 0.388976, 0.975493", \
            "0.136121, 0.176503, 0.22183, 0.39272, 0.979267", \
            "0.153523, 0.193474, 0.238534, 0.409431, 0.996307", \
            "0.187634, 0.228101, 0.273767, 0.444462, 1.03166", \
            "0.218629, 0.261717, 0.307813, 0.479415, 1.06881" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0521153, 0.0972945, 0.154773, 0.391692, 1.23057", \
            "0.0521951, 0.0973562, 0.154802, 0.391697, 1.2306", \
            "0.0522709, 0.0974818, 0.154864, 0.391711, 1.2306", \
            "0.056374, 0.101936, 0.158428, 0.392361, 1.2306", \
            "0.0685907, 0.112391, 0.167055, 0.398732, 1.23373" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.159507, 0.18944, 0.218999, 0.317413, 0.636876", \
            "0.161875, 0.191723, 0.221268, 0.319686, 0.639153", \
            "0.180773, 0.210405, 0.239873, 0.338287, 0.657791", \
            "0.247724, 0.278018, 0.307709, 0.406318, 0.725831", \
            "0.41759, 0.452716, 0.486308, 0.590155, 0.91214" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0416923, 0.0662859, 0.094619, 0.209725, 0.634608", \
            "0.0418392, 0.0663553, 0.0947017, 0.209733, 0.63461", \
            "0.0418562, 0.0664626, 0.0947806, 0.209747, 0.634612", \
            "0.0462498, 0.0700118, 0.0972662, 0.210564, 0.634661", \
            "0.062072, 0.0872977, 0.113937, 0.220739, 0.637841" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000135769, -0.000131727, -0.000128016, -0.000127139, -0.000123423", \
            "-0.000129517, -0.000129501, -0.000129504, -0.000129504, -0.000129503", \
            "-0.000116539, -0.000134276, -0.000132843, -0.000128644, -0.000128995", \
            "-0.000129505, -0.000129504, -0.000129503, -0.000129503, -0.000129503", \
            "-0.000129503, -0.000129503, -0.000129503, -0.000129504, -0.000129501" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000133951, 0.000132255, 0.000127076, 0.000125957, 0.000120916", \
            "0.000129489, 0.000129495, 0.000129498, 0.000129501, 0.000129502", \
            "0.000128252, 0.00012892, 0.000129073, 0.000129135, 0.000128916", \
            "0.000129501, 0.000129501, 0.000129502, 0.000129502, 0.000129503", \
            "0.000129503, 0.000129503, 0.000129503, 0.000129503, 0.000129501" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.0349942, 0.0363647, 0.0299766, 0.0263906, 0.00861266", \
            "0.031573, 0.0324752, 0.033388, 0.0348761, 0.0357213", \
            "0.0316878, 0.0320694, 0.0328776, 0.0343538, 0.0356104", \
            "0.0370024, 0.0368503, 0.0370595, 0.0380421, 0.0392617", \
            "0.0654855, 0.0641028, 0.063328, 0.0625683, 0.0629021" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0713964, 0.0717859, 0.0673651, 0.0646725, 0.0534193", \
            "0.0678499, 0.0679857, 0.0683009, 0.0687796, 0.0689887", \
            "0.0668193, 0.0668104, 0.0671296, 0.0678759, 0.0690885", \
            "0.0714138, 0.0707694, 0.0706787, 0.0709218, 0.0712158", \
            "0.0998827, 0.0978107, 0.0967383, 0.0955423, 0.0951035" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.25405, 0.294355, 0.339625, 0.510744, 1.09777", \
            "0.255524, 0.29582, 0.341085, 0.512189, 1.09922", \
            "0.276623, 0.316919, 0.362181, 0.533283, 1.12031", \
            "0.345079, 0.385315, 0.430508, 0.601567, 1.18869", \
            "0.525578, 0.565927, 0.611083, 0.782068, 1.36938" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0531746, 0.098215, 0.155372, 0.391809, 1.2306", \
            "0.0533137, 0.0982601, 0.155391, 0.391814, 1.2306", \
            "0.0532537, 0.0982438, 0.155396, 0.391814, 1.2306", \
            "0.053562, 0.0984798, 0.155521, 0.391842, 1.2306", \
            "0.0547711, 0.0995752, 0.156314, 0.39205, 1.23063" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.233063, 0.264747, 0.295364, 0.395077, 0.715023", \
            "0.238272, 0.269962, 0.300587, 0.400303, 0.720245", \
            "0.255518, 0.287182, 0.317798, 0.417514, 0.737459", \
            "0.276752, 0.308453, 0.339074, 0.438801, 0.758751", \
            "0.270868, 0.302664, 0.333382, 0.433283, 0.753321" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0476514, 0.0716989, 0.0990408, 0.211838, 0.635119", \
            "0.0477513, 0.0717657, 0.0991138, 0.211852, 0.635124", \
            "0.0478037, 0.0717669, 0.0991007, 0.211851, 0.63512", \
            "0.0480285, 0.0720275, 0.0992805, 0.211919, 0.635123", \
            "0.0486727, 0.0727581, 0.0999657, 0.212284, 0.635206" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDL;
        rise_power (energy_5x5) {
          values ( \
            "-0.000121472, -0.000121646, -0.000121495, -0.000120636, -0.000119047", \
            "-0.000121243, -0.00012124, -0.000121241, -0.000121241, -0.000121241", \
            "-0.000101486, -0.00012539, -0.000118653, -0.000123846, -0.000126412", \
            "-0.000121242, -0.000121242, -0.000121241, -0.000121241, -0.000121241", \
            "-0.00012124, -0.000121241, -0.000121242, -0.000121249, -0.000121241" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.000118618, 0.000119372, 0.000123065, 0.000124388, 0.000129662", \
            "0.000121236, 0.000121238, 0.000121239, 0.000121239, 0.00012124", \
            "0.000123053, 0.000122646, 0.000122632, 0.000122977, 0.000124558", \
            "0.000121237, 0.000121239, 0.00012124, 0.00012124, 0.000121241", \
            "0.00012124, 0.000121241, 0.000121241, 0.000121241, 0.000121242" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDDH;
        rise_power (energy_5x5) {
          values ( \
            "0.100287, 0.101473, 0.0948332, 0.0918813, 0.0774961", \
            "0.0955838, 0.0961627, 0.0969083, 0.0984247, 0.0994849", \
            "0.0938978, 0.0940638, 0.0944531, 0.0951156, 0.0933537", \
            "0.100879, 0.101367, 0.102045, 0.103521, 0.104634", \
            "0.129409, 0.12964, 0.130138, 0.131475, 0.132652" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0812398, 0.0817149, 0.0719347, 0.0658532, 0.0430345", \
            "0.077266, 0.0767646, 0.0767622, 0.0770183, 0.0772675", \
            "0.0778677, 0.0774523, 0.0775823, 0.0784009, 0.0806437", \
            "0.0816084, 0.081036, 0.0809954, 0.0812325, 0.0814916", \
            "0.109602, 0.108892, 0.108763, 0.108933, 0.109212" \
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

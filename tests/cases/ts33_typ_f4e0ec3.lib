/* Liberty as char/char.tcl wrote it at f4e0ec3, in the old form with a leakage_power group per supply and no dont_use on logic cells; kept to show that report_power.test and yosys_map.test catch it. */
library (ts33_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.005;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDDH, 3.3);
  voltage_map (VDDL, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ts33_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : ts33_typ_1p2V_3p3V_25C;
  lu_table_template (hv_gate_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  power_lut_template (hv_gate_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.04");
  }
  lu_table_template (hv_gate_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.004, 0.01, 0.03, 0.08");
  }
  power_lut_template (hv_gate_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.004, 0.01, 0.03, 0.08");
  }
  lu_table_template (lsup_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (lsup_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6, 1.5");
    index_2 ("0.005, 0.01, 0.02, 0.04");
  }
  cell (ts33_inv_1) {
    area : 14.5152;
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
    cell_leakage_power : 0.880456;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0.393142;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0.880456;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.00571755;
      rise_capacitance : 0.00571494;
      fall_capacitance : 0.00571755;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hv_gate_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0323697, 0.0486209, 0.0846516, 0.17374", \
            "0.0580378, 0.0852135, 0.133646, 0.22396", \
            "0.10396, 0.14709, 0.220623, 0.349172", \
            "0.182213, 0.246478, 0.355683, 0.540234" \
          );
        }
        rise_transition (hv_gate_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0232, 0.0391, 0.0872, 0.2135", \
            "0.0451, 0.0669, 0.1095, 0.2184", \
            "0.0868, 0.1207, 0.1791, 0.2918", \
            "0.1583, 0.2112, 0.2981, 0.4446" \
          );
        }
        cell_fall (hv_gate_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.0277727, 0.0437243, 0.0761964, 0.156454", \
            "0.035334, 0.0625204, 0.110637, 0.196335", \
            "0.0332729, 0.0757453, 0.149454, 0.277954", \
            "0.00522124, 0.0673735, 0.175037, 0.360101" \
          );
        }
        fall_transition (hv_gate_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.02066, 0.03328, 0.07229, 0.17787", \
            "0.0439, 0.0643, 0.10172, 0.1873", \
            "0.08957, 0.12361, 0.17889, 0.2771", \
            "0.1697, 0.2242, 0.3102, 0.4484" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hv_gate_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "0.046735, 0.0468588, 0.0480001, 0.0494024", \
            "0.0666133, 0.0630754, 0.0587405, 0.0549799", \
            "0.126797, 0.119889, 0.108684, 0.0937617", \
            "0.266244, 0.25649, 0.238536, 0.20948" \
          );
        }
        fall_power (hv_gate_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04");
          values ( \
            "-0.0117303, -0.0114332, -0.0103128, -0.0092896", \
            "0.00759292, 0.00426958, 0.000193083, -0.00327523", \
            "0.0677921, 0.061228, 0.0501823, 0.0352284", \
            "0.20741, 0.198222, 0.180921, 0.151898" \
          );
        }
      }
    }
  }
  cell (ts33_inv_2) {
    area : 21.7728;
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
    cell_leakage_power : 1.75909;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0.771956;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.75909;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.0110862;
      rise_capacitance : 0.0110815;
      fall_capacitance : 0.0110862;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hv_gate_2_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "0.0340664, 0.0462606, 0.0822465, 0.171327", \
            "0.0608103, 0.0812591, 0.13079, 0.221595", \
            "0.108286, 0.140833, 0.216384, 0.346136", \
            "0.188567, 0.237137, 0.349431, 0.535994" \
          );
        }
        rise_transition (hv_gate_2_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "0.0245, 0.0362, 0.0838, 0.21", \
            "0.0469, 0.0635, 0.1069, 0.2152", \
            "0.09, 0.1157, 0.1755, 0.2891", \
            "0.1632, 0.2034, 0.2931, 0.4411" \
          );
        }
        cell_fall (hv_gate_2_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "0.0292565, 0.0414392, 0.0739005, 0.154161", \
            "0.0378249, 0.0583657, 0.107685, 0.194089", \
            "0.0372256, 0.069316, 0.145011, 0.274813", \
            "0.0109827, 0.0579803, 0.168607, 0.355661" \
          );
        }
        fall_transition (hv_gate_2_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "0.02182, 0.03101, 0.06946, 0.1751", \
            "0.04592, 0.06145, 0.09957, 0.1848", \
            "0.0932, 0.11889, 0.1758, 0.2748", \
            "0.1755, 0.2166, 0.3055, 0.4454" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hv_gate_2_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "0.0843832, 0.0845989, 0.0868255, 0.0897327", \
            "0.123362, 0.118033, 0.108871, 0.101072", \
            "0.243127, 0.232687, 0.209494, 0.179088", \
            "0.521549, 0.506821, 0.470039, 0.411131" \
          );
        }
        fall_power (hv_gate_2_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.004, 0.01, 0.03, 0.08");
          values ( \
            "-0.0293452, -0.0287199, -0.0266939, -0.0245928", \
            "0.00869864, 0.00365299, -0.00502053, -0.0122454", \
            "0.128608, 0.118664, 0.0958224, 0.0652462", \
            "0.407454, 0.393568, 0.358139, 0.299308" \
          );
        }
      }
    }
  }
  cell (ts33_lsup_cc_1) {
    area : 58.0608;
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
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 39.8072;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.18587;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 19.4185;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.69863;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 37.1086;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0141895;
      rise_capacitance : 0.0141895;
      fall_capacitance : 0.0141878;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.14552, 0.165153, 0.201375, 0.272886", \
            "0.22352, 0.243009, 0.278996, 0.350373", \
            "0.406378, 0.428642, 0.465465, 0.53548", \
            "0.701092, 0.729715, 0.775274, 0.84843" \
          );
        }
        rise_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0468, 0.0683, 0.1155, 0.2157", \
            "0.047, 0.0686, 0.1156, 0.2158", \
            "0.06, 0.0799, 0.1221, 0.2171", \
            "0.0862, 0.1093, 0.1493, 0.2325" \
          );
        }
        cell_fall (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "1.9218, 1.97798, 2.06778, 2.20921", \
            "1.9541, 2.01026, 2.10005, 2.24146", \
            "2.04666, 2.10282, 2.19261, 2.33403", \
            "2.14221, 2.19836, 2.28812, 2.42948" \
          );
        }
        fall_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.2606, 0.3076, 0.3801, 0.492", \
            "0.2606, 0.3076, 0.3801, 0.492", \
            "0.2606, 0.3076, 0.3801, 0.492", \
            "0.2605, 0.3076, 0.3801, 0.492" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.168659, 0.168262, 0.168397, 0.168952", \
            "0.170713, 0.169982, 0.169706, 0.170019", \
            "0.188063, 0.185412, 0.18262, 0.180356", \
            "0.226942, 0.221544, 0.215189, 0.208351" \
          );
        }
        fall_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.484617, 0.471554, 0.450772, 0.42057", \
            "0.480527, 0.467489, 0.446676, 0.416471", \
            "0.477956, 0.464914, 0.444101, 0.413899", \
            "0.473501, 0.460462, 0.439646, 0.409438" \
          );
        }
      }
    }
  }
  cell (ts33_lsup_se_1) {
    area : 68.9472;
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
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 1.54749e+07;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.27967;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.54749e+07;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 0;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.00478021;
      rise_capacitance : 0.00478021;
      fall_capacitance : 0.00477963;
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.355289, 0.375311, 0.412401, 0.48416", \
            "0.433014, 0.452947, 0.489911, 0.561573", \
            "0.639467, 0.65929, 0.696109, 0.767634", \
            "1.00166, 1.02141, 1.05812, 1.12956" \
          );
        }
        rise_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0456, 0.0685, 0.1165, 0.2159", \
            "0.0457, 0.0685, 0.1164, 0.2159", \
            "0.0456, 0.0685, 0.1165, 0.2159", \
            "0.0459, 0.0687, 0.1165, 0.2159" \
          );
        }
        cell_fall (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "2.06996, 2.09055, 2.12587, 2.19101", \
            "1.97882, 1.99941, 2.03472, 2.09985", \
            "1.90069, 1.92129, 1.9566, 2.02174", \
            "1.79239, 1.81298, 1.84829, 1.91343" \
          );
        }
        fall_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0501, 0.0684, 0.1052, 0.1842", \
            "0.0502, 0.0684, 0.1053, 0.1842", \
            "0.0501, 0.0684, 0.1054, 0.1843", \
            "0.0502, 0.0684, 0.1053, 0.1842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.266639, 0.275195, 0.292325, 0.325263", \
            "0.27594, 0.284346, 0.301262, 0.333957", \
            "0.303062, 0.311181, 0.327698, 0.359988", \
            "0.367053, 0.374819, 0.390865, 0.42274" \
          );
        }
        fall_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.175412, 0.166225, 0.149631, 0.118073", \
            "0.164478, 0.155265, 0.138612, 0.107012", \
            "0.137663, 0.1284, 0.111691, 0.0800384", \
            "0.0809316, 0.0716497, 0.0549043, 0.0232253" \
          );
        }
      }
    }
  }
  cell (ts33_isolo_1) {
    area : 94.3488;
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
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.95, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 40.622;
    leakage_power () {
      when : "!A&!ISO";
      related_pg_pin : VDDH;
      value : 3.39124;
    }
    leakage_power () {
      when : "!A&!ISO";
      related_pg_pin : VDDL;
      value : 19.4185;
    }
    leakage_power () {
      when : "!A&ISO";
      related_pg_pin : VDDH;
      value : 1.49003;
    }
    leakage_power () {
      when : "!A&ISO";
      related_pg_pin : VDDL;
      value : 19.4185;
    }
    leakage_power () {
      when : "A&!ISO";
      related_pg_pin : VDDH;
      value : 3.51348;
    }
    leakage_power () {
      when : "A&!ISO";
      related_pg_pin : VDDL;
      value : 37.1086;
    }
    leakage_power () {
      when : "A&ISO";
      related_pg_pin : VDDH;
      value : 1.80746;
    }
    leakage_power () {
      when : "A&ISO";
      related_pg_pin : VDDL;
      value : 37.1086;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0146628;
      rise_capacitance : 0.0146627;
      fall_capacitance : 0.0146628;
      level_shifter_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      capacitance : 0.00970182;
      rise_capacitance : 0.00970182;
      fall_capacitance : 0.00970136;
      level_shifter_enable_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A&!ISO";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.197355, 0.232346, 0.301418, 0.439563", \
            "0.273156, 0.307995, 0.376787, 0.514714", \
            "0.464961, 0.499592, 0.566295, 0.701567", \
            "0.78456, 0.824316, 0.892774, 1.02418" \
          );
        }
        rise_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0833, 0.1282, 0.2225, 0.4149", \
            "0.0834, 0.1282, 0.2226, 0.415", \
            "0.0904, 0.1328, 0.224, 0.415", \
            "0.1116, 0.1538, 0.2371, 0.4186" \
          );
        }
        cell_fall (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "1.90581, 1.96734, 2.06518, 2.2182", \
            "1.93527, 1.99678, 2.09463, 2.24758", \
            "2.02435, 2.08589, 2.18377, 2.33676", \
            "2.11707, 2.17849, 2.27621, 2.42907" \
          );
        }
        fall_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.2807, 0.3312, 0.4061, 0.5182", \
            "0.2807, 0.3313, 0.4062, 0.5181", \
            "0.2807, 0.3313, 0.4062, 0.5181", \
            "0.2807, 0.3313, 0.4061, 0.5181" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.200449, 0.200013, 0.200086, 0.200644", \
            "0.201368, 0.200797, 0.200635, 0.201018", \
            "0.214394, 0.212462, 0.210374, 0.208678", \
            "0.2459, 0.242051, 0.23724, 0.231838" \
          );
        }
        fall_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.434104, 0.423156, 0.405784, 0.380849", \
            "0.429676, 0.418753, 0.401349, 0.376404", \
            "0.426786, 0.415866, 0.398465, 0.373521", \
            "0.422055, 0.411122, 0.393701, 0.368737" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.275809, 0.310681, 0.379413, 0.51772", \
            "0.320047, 0.354912, 0.423647, 0.561789", \
            "0.399381, 0.436397, 0.507379, 0.645471", \
            "0.529646, 0.576536, 0.663719, 0.823473" \
          );
        }
        rise_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0845, 0.1289, 0.2228, 0.4151", \
            "0.0846, 0.1289, 0.2229, 0.415", \
            "0.09, 0.1348, 0.2267, 0.4159", \
            "0.1197, 0.1746, 0.2771, 0.4698" \
          );
        }
        cell_fall (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0525759, 0.0692917, 0.101971, 0.166256", \
            "0.0770429, 0.101239, 0.140799, 0.20555", \
            "0.0912927, 0.128604, 0.189806, 0.286987", \
            "0.0770351, 0.130326, 0.218171, 0.358195" \
          );
        }
        fall_transition (lsup_delay) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.0426, 0.0627, 0.1048, 0.1893", \
            "0.0776, 0.0953, 0.1267, 0.1973", \
            "0.1531, 0.1796, 0.2218, 0.2923", \
            "0.2898, 0.3326, 0.396, 0.4909" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.39642, 0.395557, 0.395338, 0.395988", \
            "0.400947, 0.400166, 0.399853, 0.400361", \
            "0.418035, 0.417279, 0.416936, 0.417332", \
            "0.492173, 0.489596, 0.486584, 0.483982" \
          );
        }
        fall_power (lsup_energy) {
          index_1 ("0.05, 0.2, 0.6, 1.5");
          index_2 ("0.005, 0.01, 0.02, 0.04");
          values ( \
            "0.199856, 0.200877, 0.205189, 0.217081", \
            "0.218098, 0.21694, 0.218766, 0.228117", \
            "0.300085, 0.294233, 0.288038, 0.287373", \
            "0.521144, 0.511141, 0.496387, 0.479" \
          );
        }
      }
    }
  }
  cell (ts33_tap) {
    area : 14.5152;
    dont_use : true;
    dont_touch : true;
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
    cell_leakage_power : 0;
  }
  cell (ts33_fill_1) {
    area : 3.6288;
    dont_use : true;
    dont_touch : true;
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
    cell_leakage_power : 0;
  }
  cell (ts33_fill_2) {
    area : 7.2576;
    dont_use : true;
    dont_touch : true;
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
    cell_leakage_power : 0;
  }
  cell (ts33_fill_4) {
    area : 14.5152;
    dont_use : true;
    dont_touch : true;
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
    cell_leakage_power : 0;
  }
  cell (ts33_fill_8) {
    area : 29.0304;
    dont_use : true;
    dont_touch : true;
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
    cell_leakage_power : 0;
  }
}

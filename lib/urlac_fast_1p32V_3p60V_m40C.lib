/* urlac at fast_1p32V_3p60V_m40C, written by python3 -m urlac.characterise from ngspice runs on the extracted cells; do not edit */
library (urlac_fast_1p32V_3p60V_m40C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.6;
  default_max_transition : 2.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDDH, 3.6);
  voltage_map (VDDL, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 3.6;
  }
  default_operating_conditions : fast_1p32V_3p60V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }

  cell (inv_1) {
    area : 9.6768;
    cell_leakage_power : 1.48955;
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A";
      value : 0.0283726;
    }
    leakage_power () {
      when : "A";
      value : 2.95072;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00465164;
      rise_capacitance : 0.00465164;
      fall_capacitance : 0.0045765;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.225323;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0307659, 0.0517983, 0.106694, 0.284677, 0.83023", \
            "0.0504839, 0.0812914, 0.140831, 0.316247, 0.861228", \
            "0.0847508, 0.131456, 0.215917, 0.40222, 0.941818", \
            "0.146462, 0.216687, 0.341525, 0.595371, 1.14848", \
            "0.271349, 0.376439, 0.564315, 0.936982, 1.66086");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0228661, 0.0449964, 0.120876, 0.371004, 1.14255", \
            "0.039291, 0.0647487, 0.127841, 0.371818, 1.14201", \
            "0.0705991, 0.107065, 0.177112, 0.386308, 1.1412", \
            "0.127315, 0.184082, 0.281985, 0.497121, 1.1622", \
            "0.240929, 0.329694, 0.482484, 0.775298, 1.41021");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.026644, 0.049031, 0.105483, 0.288099, 0.850766", \
            "0.032341, 0.0651516, 0.129297, 0.309448, 0.870538", \
            "0.0330521, 0.0808216, 0.170783, 0.369724, 0.924544", \
            "0.0163535, 0.0855764, 0.213589, 0.485524, 1.06867", \
            "-0.0514989, 0.0485683, 0.234736, 0.620175, 1.3973");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0221067, 0.0429889, 0.114597, 0.353684, 1.09096", \
            "0.0401804, 0.0659799, 0.124992, 0.353602, 1.09141", \
            "0.0752201, 0.113318, 0.183328, 0.376566, 1.09159", \
            "0.140863, 0.200723, 0.301281, 0.514349, 1.12777", \
            "0.274647, 0.370561, 0.528901, 0.828069, 1.44825");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0443018, 0.043391, 0.044064, 0.04598, 0.04236", \
            "0.0651706, 0.059708, 0.053457, 0.05002, 0.04365", \
            "0.123162, 0.112761, 0.096564, 0.07602, 0.05584", \
            "0.266935, 0.251711, 0.223288, 0.17554, 0.11444", \
            "0.63054, 0.6106, 0.568862, 0.48454, 0.33439");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00893754, -0.00946645, -0.0092305, -0.00887228, -0.00869592", \
            "0.0114329, 0.00605319, 0.000238143, -0.00441323, -0.00694116", \
            "0.0692428, 0.0587402, 0.0421428, 0.0216801, 0.00578083", \
            "0.212961, 0.197714, 0.168504, 0.119261, 0.0652878", \
            "0.576524, 0.556582, 0.514446, 0.426459, 0.294924");
        }
      }
    }
  }

  cell (tiehl) {
    area : 16.128;
    cell_leakage_power : -3.74817e-05;
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : -3.74817e-05;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
    }
  }

  cell (wplatch) {
    area : 58.0608;
    cell_leakage_power : 1.25829;
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VDDL) {
      voltage_name : VDDL;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.82586;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.741786;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.86444;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.645339;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.82698;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.645339;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0215045;
      rise_capacitance : 0.0201387;
      fall_capacitance : 0.0215045;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.32853, 0.31281, 0.236", \
            "0.50626, 0.49054, 0.41374", \
            "1.45186, 1.43185, 1.38114");
        }
        fall_constraint (constraint_3x3) {
          values ("0.42229, 0.47205, 0.768", \
            "0.49847, 0.5482, 0.89419", \
            "1.15874, 1.20876, 1.70534");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.179688, -0.0796875, 0.695312", \
            "-0.355469, -0.255469, 0.519531", \
            "-1.22188, -1.12188, -0.396875");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.378906, -0.603906, -2.00391", \
            "-0.4375, -0.6625, -2.0625", \
            "-0.847656, -1.12266, -2.72266");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00245248, -0.00245243, -0.00245263, -0.00245443, -0.00248267");
        }
        fall_power (energy_5) {
          values ("0.0038401, 0.0030933, 0.00293879, 0.00291573, 0.00290508");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00774189;
      rise_capacitance : 0.00773856;
      fall_capacitance : 0.00774189;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("0.422656, 0.535444, 2.135", \
            "0.516602, 0.676667, 2.42667", \
            "2.135, 2.42667, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-0.00197521, -0.0019763, -0.00197884, -0.00198143, -0.001995");
        }
        fall_power (energy_5) {
          values ("0.00197864, 0.00197834, 0.00197969, 0.00198152, 0.00198264");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00333839, -0.00333771, -0.00334081, -0.00334602, -0.00336002");
        }
        fall_power (energy_5) {
          values ("0.00333902, 0.00333857, 0.00334132, 0.00334609, 0.00337213");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.0473135;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.257032, 0.300015, 0.414887, 0.649423, 1.18978", \
            "0.236276, 0.279157, 0.393825, 0.628292, 1.16866", \
            "0.167156, 0.211167, 0.326654, 0.560728, 1.10111", \
            "-0.029597, 0.0165088, 0.133861, 0.367697, 0.90808", \
            "-0.583419, -0.533211, -0.410811, -0.178439, 0.360761");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0688585, 0.105589, 0.241125, 0.559374, 1.30434", \
            "0.0688992, 0.10571, 0.240723, 0.559404, 1.30397", \
            "0.0717932, 0.10906, 0.242419, 0.558703, 1.30437", \
            "0.0769599, 0.115528, 0.245874, 0.560233, 1.30482", \
            "0.0876579, 0.128775, 0.254774, 0.561905, 1.3051");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.20085, 1.27746, 1.46068, 1.74266, 2.25407", \
            "1.26883, 1.34541, 1.52866, 1.81068, 2.32207", \
            "1.43905, 1.51568, 1.69881, 1.98074, 2.49214", \
            "1.83645, 1.91291, 2.0959, 2.37773, 2.88904", \
            "2.83508, 2.91155, 3.09444, 3.37618, 3.88744");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.16022, 0.224655, 0.373224, 0.617971, 1.14339", \
            "0.160226, 0.224595, 0.373035, 0.617937, 1.14339", \
            "0.160218, 0.224633, 0.373189, 0.617939, 1.1434", \
            "0.160257, 0.224654, 0.373256, 0.617953, 1.14341", \
            "0.160237, 0.224647, 0.373207, 0.617959, 1.14361");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.169852, 0.168676, 0.16824, 0.168921, 0.169038", \
            "0.170613, 0.169395, 0.168852, 0.169506, 0.16964", \
            "0.173625, 0.172187, 0.171228, 0.171692, 0.171778", \
            "0.180461, 0.17861, 0.176984, 0.176971, 0.176891", \
            "0.196188, 0.193543, 0.190591, 0.189403, 0.188888");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.260468, 0.256847, 0.249294, 0.242253, 0.236153", \
            "0.260262, 0.256645, 0.2491, 0.242052, 0.235948", \
            "0.260176, 0.256543, 0.24898, 0.241923, 0.235815", \
            "0.25996, 0.256312, 0.248715, 0.241636, 0.235493", \
            "0.267501, 0.263846, 0.256227, 0.249099, 0.242935");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.273786, 0.316773, 0.431644, 0.666173, 1.20653", \
            "0.318196, 0.361171, 0.475962, 0.710469, 1.25085", \
            "0.435218, 0.477912, 0.591872, 0.825878, 1.36629", \
            "0.695815, 0.743926, 0.860428, 1.09109, 1.62962", \
            "1.17529, 1.23725, 1.37916, 1.6091, 2.14157");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0688712, 0.105554, 0.240723, 0.559364, 1.30402", \
            "0.0688588, 0.105568, 0.240935, 0.559409, 1.30434", \
            "0.0689475, 0.105897, 0.240984, 0.559407, 1.30432", \
            "0.0849853, 0.12356, 0.248498, 0.559898, 1.30429", \
            "0.120856, 0.168586, 0.289692, 0.570263, 1.3061");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.17498, 1.2517, 1.43517, 1.71701, 2.22839", \
            "1.19781, 1.2744, 1.45748, 1.73936, 2.25068", \
            "1.24171, 1.31818, 1.50111, 1.78289, 2.29417", \
            "1.36529, 1.44177, 1.62461, 1.90638, 2.41765", \
            "1.62441, 1.70075, 1.8835, 2.16489, 2.67633");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.160213, 0.224595, 0.373251, 0.617948, 1.14341", \
            "0.160246, 0.224632, 0.373268, 0.617991, 1.14341", \
            "0.160268, 0.224653, 0.373179, 0.617958, 1.14343", \
            "0.16023, 0.22462, 0.373129, 0.617962, 1.14338", \
            "0.160015, 0.224219, 0.372764, 0.617365, 1.1436");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.172005, 0.170828, 0.170386, 0.171074, 0.171199", \
            "0.172679, 0.171498, 0.171016, 0.171693, 0.171823", \
            "0.177679, 0.176385, 0.175523, 0.175979, 0.176113", \
            "0.204759, 0.202473, 0.199531, 0.198327, 0.197577", \
            "0.269411, 0.26511, 0.258612, 0.253893, 0.25002");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.254976, 0.251378, 0.243841, 0.236789, 0.230651", \
            "0.252062, 0.248428, 0.240853, 0.233783, 0.227627", \
            "0.247959, 0.244305, 0.236696, 0.2296, 0.223431", \
            "0.254495, 0.250837, 0.243218, 0.23612, 0.229946", \
            "0.278961, 0.275313, 0.267696, 0.260618, 0.254469");
        }
      }
    }
  }
}

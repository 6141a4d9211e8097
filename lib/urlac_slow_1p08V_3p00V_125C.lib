/* urlac at slow_1p08V_3p00V_125C, written by python3 -m urlac.characterise from ngspice runs on the extracted cells; do not edit */
library (urlac_slow_1p08V_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  default_max_transition : 2.5;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDDH, 3);
  voltage_map (VDDL, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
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
    cell_leakage_power : 56.3391;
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
      value : 20.6137;
    }
    leakage_power () {
      when : "A";
      value : 92.0645;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0038795;
      rise_capacitance : 0.0038795;
      fall_capacitance : 0.00387913;
      fanout_load : 0;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.225406;
      max_fanout : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0508739, 0.0962649, 0.221423, 0.621801, 1.85327", \
            "0.0744585, 0.128465, 0.252459, 0.652808, 1.88429", \
            "0.110405, 0.187652, 0.335778, 0.733117, 1.96302", \
            "0.167254, 0.278691, 0.486426, 0.934327, 2.15756", \
            "0.264054, 0.428476, 0.728474, 1.35486, 2.66205");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0396681, 0.101287, 0.280532, 0.860005, 2.63932", \
            "0.0604822, 0.111255, 0.280494, 0.859903, 2.63925", \
            "0.0968088, 0.161417, 0.308147, 0.859588, 2.63868", \
            "0.164885, 0.25323, 0.428561, 0.909634, 2.63914", \
            "0.29643, 0.430228, 0.668041, 1.20623, 2.71883");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0463501, 0.0844459, 0.189499, 0.525588, 1.56112", \
            "0.0652675, 0.114551, 0.219146, 0.555105, 1.59052", \
            "0.0871383, 0.160689, 0.297008, 0.631824, 1.66508", \
            "0.109394, 0.217251, 0.415678, 0.824327, 1.84967", \
            "0.120417, 0.279861, 0.570907, 1.16634, 2.33152");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0311807, 0.0790994, 0.220336, 0.678227, 2.08249", \
            "0.0529604, 0.0922197, 0.220694, 0.678071, 2.08182", \
            "0.0922642, 0.147679, 0.258325, 0.678201, 2.08196", \
            "0.163821, 0.246624, 0.394469, 0.753359, 2.08235", \
            "0.301708, 0.432694, 0.653411, 1.09843, 2.2168");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.026251, 0.0273686, 0.028465, 0.029284, 0.02893", \
            "0.0291626, 0.028372, 0.028504, 0.029189, 0.02887", \
            "0.0405524, 0.037119, 0.033361, 0.03113, 0.02958", \
            "0.0714902, 0.064732, 0.054993, 0.043497, 0.03522", \
            "0.152341, 0.141858, 0.123402, 0.095059, 0.06491");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00699409, -0.00593845, -0.00505469, -0.00458337, -0.00441213", \
            "-0.00421101, -0.00473662, -0.00469655, -0.00448964, -0.00438431", \
            "0.00735137, 0.00417816, 0.000777764, -0.00186019, -0.00331478", \
            "0.0386647, 0.0325898, 0.0232143, 0.0120309, 0.00353922", \
            "0.120011, 0.110997, 0.0940092, 0.0661126, 0.0365003");
        }
      }
    }
  }

  cell (inv_4) {
    area : 25.8048;
    cell_leakage_power : 223.715;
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
      value : 81.8351;
    }
    leakage_power () {
      when : "A";
      value : 365.594;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0152855;
      rise_capacitance : 0.0152855;
      fall_capacitance : 0.0152842;
      fanout_load : 0;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.903773;
      max_fanout : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0475156, 0.0891758, 0.218148, 0.582215, 1.84982", \
            "0.0692321, 0.121304, 0.249018, 0.61326, 1.88091", \
            "0.102742, 0.177038, 0.33249, 0.693678, 1.95988", \
            "0.156004, 0.263483, 0.481597, 0.895158, 2.15428", \
            "0.247244, 0.406095, 0.72155, 1.30192, 2.65857");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.035359, 0.0910621, 0.275482, 0.802598, 2.63374", \
            "0.0556324, 0.102972, 0.275682, 0.800974, 2.63403", \
            "0.0905755, 0.151972, 0.303924, 0.802465, 2.63424", \
            "0.15561, 0.240738, 0.42423, 0.859324, 2.63435", \
            "0.281844, 0.411868, 0.66277, 1.15808, 2.71387");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0433239, 0.0783011, 0.186597, 0.492199, 1.55827", \
            "0.0600702, 0.107681, 0.216212, 0.521924, 1.58735", \
            "0.0793502, 0.150411, 0.293737, 0.5987, 1.66205", \
            "0.0980016, 0.202265, 0.410607, 0.790473, 1.84675", \
            "0.103503, 0.257749, 0.563921, 1.11658, 2.32849");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0278986, 0.0709721, 0.216639, 0.632719, 2.07833", \
            "0.0492807, 0.0859657, 0.216978, 0.632234, 2.07857", \
            "0.0868756, 0.140222, 0.255393, 0.633115, 2.07807", \
            "0.155289, 0.235561, 0.3911, 0.71576, 2.07796", \
            "0.287644, 0.415711, 0.648824, 1.06055, 2.21371");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.09607, 0.10054, 0.10546, 0.1095, 0.10729", \
            "0.108646, 0.105154, 0.10559, 0.109, 0.10708", \
            "0.155286, 0.141571, 0.12512, 0.11755, 0.10991", \
            "0.280159, 0.253844, 0.2121, 0.16796, 0.13251", \
            "0.604786, 0.564586, 0.48687, 0.37901, 0.25119");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("-0.0371297, -0.0327476, -0.028743, -0.0268774, -0.0261158", \
            "-0.0249763, -0.0273917, -0.0273047, -0.0264779, -0.0260072", \
            "0.022428, 0.00968543, -0.00517545, -0.0154096, -0.021716", \
            "0.148758, 0.125166, 0.0850861, 0.0422168, 0.0057489", \
            "0.475177, 0.44072, 0.369099, 0.263571, 0.137783");
        }
      }
    }
  }

  cell (buf_2) {
    area : 22.5792;
    cell_leakage_power : 168.197;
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
      value : 203.411;
    }
    leakage_power () {
      when : "A";
      value : 132.982;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0040442;
      rise_capacitance : 0.00404383;
      fall_capacitance : 0.0040442;
      fanout_load : 0;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.473409;
      max_fanout : 5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.131267, 0.181564, 0.30762, 0.708599, 1.9404", \
            "0.161641, 0.211325, 0.337148, 0.737925, 1.9702", \
            "0.214404, 0.266485, 0.39236, 0.79296, 2.02503", \
            "0.282359, 0.340337, 0.468203, 0.867697, 2.10017", \
            "0.364343, 0.43274, 0.570709, 0.976753, 2.21043");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.043805, 0.102129, 0.277108, 0.857336, 2.63667", \
            "0.0443812, 0.102463, 0.27744, 0.856909, 2.63667", \
            "0.0523659, 0.107816, 0.278352, 0.857274, 2.63636", \
            "0.0655334, 0.120624, 0.283815, 0.856279, 2.63649", \
            "0.0886595, 0.147107, 0.304264, 0.866521, 2.63859");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.142724, 0.190585, 0.299688, 0.636238, 1.67246", \
            "0.174727, 0.222175, 0.331198, 0.667754, 1.70403", \
            "0.237708, 0.287489, 0.397579, 0.733733, 1.76995", \
            "0.336191, 0.391426, 0.504474, 0.84132, 1.87704", \
            "0.498558, 0.564149, 0.689645, 1.03426, 2.0717");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0422051, 0.0885274, 0.222324, 0.675706, 2.08168", \
            "0.0426279, 0.0889365, 0.222427, 0.67573, 2.08221", \
            "0.0500612, 0.0951299, 0.224966, 0.675765, 2.08194", \
            "0.0635567, 0.108656, 0.23217, 0.677329, 2.08196", \
            "0.0879595, 0.138359, 0.25768, 0.690453, 2.08538");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0427472, 0.044105, 0.04594, 0.04792, 0.04733", \
            "0.0449729, 0.045359, 0.046895, 0.04892, 0.04871", \
            "0.0585962, 0.056749, 0.056564, 0.05815, 0.05816", \
            "0.096272, 0.091387, 0.088211, 0.08636, 0.08736", \
            "0.193428, 0.183656, 0.175179, 0.16965, 0.16708");
        }
        fall_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0800745, 0.080722, 0.0820292, 0.0828472, 0.0832834", \
            "0.0818862, 0.0818299, 0.0829786, 0.0839725, 0.0845325", \
            "0.0953076, 0.0930952, 0.0927225, 0.0932872, 0.0938237", \
            "0.132351, 0.127089, 0.123681, 0.122409, 0.122414", \
            "0.22866, 0.218819, 0.210073, 0.203983, 0.201654");
        }
      }
    }
  }

  cell (tiehl) {
    area : 16.128;
    cell_leakage_power : 4.41828e-05;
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
      value : 4.41828e-05;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_fanout : 0;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_fanout : 0;
    }
  }

  cell (wplatch) {
    area : 58.0608;
    cell_leakage_power : 69.1914;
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
      value : 65.0463;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 114.142;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 94.64;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 34.1018;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 73.1164;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 34.1018;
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
      capacitance : 0.019704;
      rise_capacitance : 0.0173085;
      fall_capacitance : 0.019704;
      fanout_load : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_2 ("0.488762, 0.502388, 0.867821");
          values ("1.27887, 1.27467, 1.17467", \
            "1.45387, 1.47467, 1.37467", \
            "2.75387, 2.74965, 2.67471");
        }
        fall_constraint (constraint_3x3) {
          index_2 ("0.189747, 0.234279, 0.610466");
          values ("1.66727, 1.66177, 2.01267", \
            "1.81737, 1.83677, 2.18757", \
            "2.89237, 2.88677, 3.23767");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.671875, -0.646875, -0.196875", \
            "-0.896875, -0.846875, -0.421875", \
            "-2.22187, -2.19687, -1.74687");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.835938, -1.08594, -2.66094", \
            "-1.03594, -1.28594, -2.86094", \
            "-1.88594, -2.13594, -3.73594");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00192857, -0.00192835, -0.00192815, -0.00192834, -0.00192857");
        }
        fall_power (energy_5) {
          values ("0.00328196, 0.0025813, 0.00225177, 0.0021056, 0.00204364");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0068901;
      rise_capacitance : 0.00678538;
      fall_capacitance : 0.0068901;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("1.52891, 1.67891, 2.82891", \
            "1.70391, 1.85391, 3.00391", \
            "2.77344, 2.97344, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-2.39566e-05, -2.20809e-05, -2.34088e-05, -2.76739e-05, -3.61165e-05");
        }
        fall_power (energy_5) {
          values ("0.00136862, 0.00136779, 0.00136659, 0.00136463, 0.0013571");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00229892, -0.00229721, -0.00229722, -0.0022998, -0.00230114");
        }
        fall_power (energy_5) {
          values ("0.00230001, 0.00229834, 0.00229837, 0.00230057, 0.00230192");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.0473145;
      max_fanout : 0;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.972588, 1.10823, 1.42969, 1.99431, 3.2823", \
            "0.972594, 1.10819, 1.42969, 1.9943, 3.28229", \
            "0.946246, 1.08179, 1.40316, 1.96771, 3.25572", \
            "0.860552, 0.99713, 1.31872, 1.88216, 3.16953", \
            "0.533693, 0.678206, 1.01547, 1.58148, 2.86738");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.226947, 0.333909, 0.629933, 1.33742, 3.08872", \
            "0.227015, 0.333727, 0.629622, 1.3375, 3.08875", \
            "0.226551, 0.333848, 0.629964, 1.33758, 3.08873", \
            "0.232952, 0.339418, 0.632887, 1.33832, 3.08883", \
            "0.252387, 0.364375, 0.658446, 1.34474, 3.0897");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.90649, 3.09535, 3.54241, 4.21542, 5.40804", \
            "2.97893, 3.16819, 3.61511, 4.28822, 5.48076", \
            "3.16682, 3.3559, 3.80291, 4.47594, 5.66854", \
            "3.61897, 3.80806, 4.25508, 4.92809, 6.12068", \
            "4.74295, 4.93206, 5.37921, 6.05193, 7.24449");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.375515, 0.529976, 0.886391, 1.46268, 2.68435", \
            "0.375046, 0.529536, 0.886407, 1.46238, 2.68372", \
            "0.375242, 0.529634, 0.886383, 1.46257, 2.68402", \
            "0.375081, 0.529533, 0.8864, 1.46257, 2.68403", \
            "0.375327, 0.529483, 0.885748, 1.4626, 2.68366");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.130869, 0.129297, 0.127724, 0.127292, 0.127197", \
            "0.130907, 0.12933, 0.127755, 0.127327, 0.127233", \
            "0.131311, 0.129736, 0.128149, 0.127719, 0.127616", \
            "0.133883, 0.132212, 0.130403, 0.129775, 0.129592", \
            "0.140612, 0.138614, 0.136283, 0.135174, 0.134718");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.161336, 0.159229, 0.155062, 0.151383, 0.148363", \
            "0.161299, 0.159195, 0.155034, 0.151354, 0.148334", \
            "0.161568, 0.159466, 0.155306, 0.151626, 0.148605", \
            "0.162265, 0.160164, 0.156006, 0.152325, 0.149304", \
            "0.163941, 0.161839, 0.157675, 0.153991, 0.150961");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.979104, 1.11472, 1.4362, 2.00082, 3.28879", \
            "1.03188, 1.16749, 1.48902, 2.05362, 3.34162", \
            "1.16654, 1.30205, 1.62352, 2.18812, 3.47611", \
            "1.50131, 1.63692, 1.95816, 2.52251, 3.81056", \
            "2.38587, 2.52066, 2.83966, 3.40143, 4.68808");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.226953, 0.333767, 0.630048, 1.33761, 3.08867", \
            "0.226852, 0.333735, 0.629616, 1.33758, 3.08868", \
            "0.226739, 0.333812, 0.629631, 1.33755, 3.08866", \
            "0.226949, 0.333808, 0.630169, 1.33762, 3.08869", \
            "0.227515, 0.335113, 0.63214, 1.33803, 3.0887");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.9025, 3.09142, 3.53874, 4.21182, 5.40442", \
            "2.95609, 3.1452, 3.59253, 4.26541, 5.45798", \
            "3.08848, 3.27766, 3.72495, 4.39775, 5.59031", \
            "3.38287, 3.5719, 4.01898, 4.69166, 5.88413", \
            "4.0782, 4.26734, 4.71413, 5.38681, 6.57924");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.375405, 0.529967, 0.886401, 1.4626, 2.68403", \
            "0.3755, 0.529614, 0.885792, 1.46233, 2.68362", \
            "0.375288, 0.529558, 0.885748, 1.46267, 2.68406", \
            "0.374989, 0.529563, 0.885775, 1.46264, 2.68368", \
            "0.375076, 0.529565, 0.88645, 1.46239, 2.68371");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.132325, 0.130752, 0.129185, 0.12876, 0.128653", \
            "0.132309, 0.130731, 0.129158, 0.128743, 0.128636", \
            "0.132475, 0.130896, 0.129319, 0.128887, 0.128794", \
            "0.133893, 0.132317, 0.130722, 0.130259, 0.130159", \
            "0.142466, 0.140821, 0.138917, 0.138099, 0.137819");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.159719, 0.157619, 0.153463, 0.149786, 0.146764", \
            "0.159647, 0.157546, 0.153392, 0.149707, 0.146685", \
            "0.159772, 0.157669, 0.153512, 0.149831, 0.146807", \
            "0.160399, 0.158297, 0.154127, 0.150435, 0.147399", \
            "0.166481, 0.164374, 0.160197, 0.156497, 0.153455");
        }
      }
    }
  }

  cell (pglatch) {
    area : 51.6096;
    cell_leakage_power : 165.601;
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
      value : 144.136;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 219.465;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 122.845;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 126.347;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 193.639;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 187.172;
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
      capacitance : 0.00919363;
      rise_capacitance : 0.00919363;
      fall_capacitance : 0.00918943;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.0585667, 0.133567, 0.283567", \
            "0.0335667, 0.133567, 0.283567", \
            "-0.0414333, 0.0835667, 0.433567");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0839667, 0.158967, 0.308967", \
            "0.108967, 0.258967, 0.483967", \
            "-0.141033, 0.0589667, 1.28397");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.0273438, -0.102344, -0.227344", \
            "-0.00234375, -0.102344, -0.227344", \
            "0.0726562, -0.0523438, -0.402344");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0625, -0.1375, -0.2875", \
            "-0.0625, -0.2375, -0.4375", \
            "0.1875, -0.0125, -1.2125");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.0100375, -0.0100375, -0.0100351, -0.0100353, -0.0100388");
        }
        fall_power (energy_5) {
          values ("0.0100469, 0.010046, 0.010043, 0.0100429, 0.0100451");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00676803;
      rise_capacitance : 0.00676803;
      fall_capacitance : 0.00676803;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("0.0933333, 0.385, 2.135", \
            "0.385, 0.676667, 2.42667", \
            "2.135, 2.42667, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-0.00434577, -0.00213387, 0.00889787, 0.0397473, 0.120656");
        }
        fall_power (energy_5) {
          values ("0.0487418, 0.0512544, 0.0623511, 0.0929677, 0.173463");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00764384, -0.00565804, 0.00526241, 0.03611, 0.11703");
        }
        fall_power (energy_5) {
          values ("0.0528513, 0.0556722, 0.0671741, 0.0979646, 0.178502");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.0484527;
      max_fanout : 0;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.262513, 0.344346, 0.607641, 1.15912, 2.43983", \
            "0.289141, 0.370495, 0.634528, 1.18597, 2.46721", \
            "0.346764, 0.427608, 0.692016, 1.24537, 2.52736", \
            "0.419727, 0.502114, 0.767602, 1.32244, 2.60558", \
            "0.508157, 0.598977, 0.873889, 1.434, 2.71941");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.100136, 0.199849, 0.554063, 1.31312, 3.07938", \
            "0.100189, 0.199857, 0.554936, 1.31411, 3.07941", \
            "0.103487, 0.201267, 0.553839, 1.31401, 3.07899", \
            "0.113941, 0.207539, 0.555862, 1.31328, 3.07942", \
            "0.137536, 0.227984, 0.572576, 1.31984, 3.08107");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.252127, 0.316678, 0.520362, 0.945755, 1.9335", \
            "0.280394, 0.344922, 0.548942, 0.974692, 1.96259", \
            "0.345402, 0.41077, 0.615769, 1.04252, 2.03108", \
            "0.44785, 0.515281, 0.722666, 1.15122, 2.14081", \
            "0.616517, 0.693624, 0.911334, 1.34525, 2.33771");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0747025, 0.149352, 0.418069, 0.99971, 2.3471", \
            "0.0749392, 0.149433, 0.418086, 0.999763, 2.34755", \
            "0.0784292, 0.151687, 0.418223, 0.999657, 2.34755", \
            "0.0875501, 0.158494, 0.421337, 0.999816, 2.34723", \
            "0.113351, 0.182372, 0.43773, 1.00727, 2.34997");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0068301, 0.0077721, 0.0085848, 0.008847, 0.008957", \
            "0.0097873, 0.0106589, 0.011526, 0.011841, 0.011979", \
            "0.020941, 0.0216075, 0.022533, 0.023039, 0.023288", \
            "0.051774, 0.0521429, 0.052837, 0.05345, 0.053863", \
            "0.132503, 0.132426, 0.132727, 0.133033, 0.133582");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0794581, 0.0803267, 0.0811848, 0.0815002, 0.0816219", \
            "0.0813667, 0.082193, 0.0830765, 0.0834245, 0.0835638", \
            "0.0904892, 0.091186, 0.0921598, 0.0926534, 0.0928813", \
            "0.119456, 0.119877, 0.120737, 0.121363, 0.121712", \
            "0.199126, 0.199111, 0.199481, 0.200006, 0.20044");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.3079, 0.389696, 0.65389, 1.20555, 2.48673", \
            "0.340254, 0.422048, 0.68606, 1.23789, 2.519", \
            "0.388839, 0.470558, 0.734822, 1.28652, 2.56764", \
            "0.439689, 0.521427, 0.785189, 1.33736, 2.61884", \
            "0.488948, 0.570532, 0.83455, 1.38644, 2.66832");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.10019, 0.199779, 0.554072, 1.31343, 3.07931", \
            "0.100188, 0.199937, 0.554392, 1.31341, 3.07939", \
            "0.100075, 0.199746, 0.554801, 1.31311, 3.07891", \
            "0.100209, 0.199932, 0.553907, 1.31358, 3.07897", \
            "0.100246, 0.199878, 0.554, 1.31107, 3.079");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.270351, 0.335004, 0.539055, 0.965058, 1.95248", \
            "0.295079, 0.359731, 0.563847, 0.989945, 1.97752", \
            "0.316815, 0.381438, 0.585872, 1.01223, 1.9999", \
            "0.290464, 0.355216, 0.559967, 0.985897, 1.97432", \
            "0.099575, 0.16449, 0.37012, 0.797075, 1.78543");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0747947, 0.14943, 0.418053, 0.999258, 2.34687", \
            "0.0748081, 0.149432, 0.417994, 0.999053, 2.34755", \
            "0.0749031, 0.149549, 0.417859, 0.998644, 2.34745", \
            "0.076114, 0.150139, 0.417424, 0.998055, 2.34675", \
            "0.0780621, 0.151541, 0.418013, 0.996352, 2.34666");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0090551, 0.0099901, 0.010886, 0.011205, 0.011353", \
            "0.0112211, 0.0121545, 0.013045, 0.013371, 0.01352", \
            "0.0224742, 0.023398, 0.024297, 0.02462, 0.024773", \
            "0.053559, 0.0544823, 0.055305, 0.055691, 0.055868", \
            "0.135059, 0.135951, 0.136883, 0.137056, 0.137379");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0678435, 0.0687314, 0.0696666, 0.0700787, 0.0702539", \
            "0.0702082, 0.0710796, 0.0720166, 0.0724342, 0.0726142", \
            "0.0844241, 0.0852727, 0.0862374, 0.0866879, 0.0868853", \
            "0.124496, 0.125287, 0.126299, 0.126822, 0.127058", \
            "0.226207, 0.226866, 0.227892, 0.228521, 0.228836");
        }
      }
    }
  }

  cell (lcbso_4) {
    area : 193.536;
    cell_leakage_power : 895.999;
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
      when : "!CLK";
      value : 1085.84;
    }
    leakage_power () {
      when : "CLK";
      value : 706.158;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.102061;
      rise_capacitance : 0.101997;
      fall_capacitance : 0.102061;
      fanout_load : 0;
    }
    pin (Y) {
      direction : output;
      function : "!CLK";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.909066;
      max_fanout : 8;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.630617, 0.695285, 0.844944, 1.22363, 2.50444", \
            "0.677693, 0.741031, 0.892266, 1.27306, 2.55548", \
            "0.805381, 0.868233, 1.01914, 1.40044, 2.68493", \
            "1.10997, 1.17274, 1.3233, 1.70348, 2.98876", \
            "1.67931, 1.7459, 1.90039, 2.28031, 3.56407");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.126885, 0.180395, 0.347705, 0.86601, 2.68838", \
            "0.129588, 0.183732, 0.349071, 0.865981, 2.68875", \
            "0.131728, 0.186172, 0.35042, 0.866155, 2.68829", \
            "0.133535, 0.188041, 0.351503, 0.866041, 2.68862", \
            "0.145325, 0.198827, 0.358001, 0.866377, 2.68826");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.16207, 0.247731, 0.506359, 1.02428, 2.03476", \
            "0.223848, 0.306542, 0.562129, 1.06897, 2.07782", \
            "0.398496, 0.472057, 0.712871, 1.19882, 2.20369", \
            "0.848819, 0.905929, 1.10939, 1.54784, 2.53715", \
            "1.97673, 2.02532, 2.15368, 2.48836, 3.41893");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.645223, 0.710528, 0.891057, 1.23578, 2.27595", \
            "0.621838, 0.690424, 0.873427, 1.21943, 2.2654", \
            "0.601404, 0.664251, 0.845566, 1.19918, 2.25419", \
            "0.617791, 0.677404, 0.832795, 1.17244, 2.24705", \
            "0.751812, 0.801874, 0.922452, 1.17522, 2.2307");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.494842, 0.503671, 0.51121, 0.51659, 0.51738", \
            "0.487, 0.491372, 0.49945, 0.50953, 0.51451", \
            "0.480828, 0.482809, 0.48782, 0.49866, 0.50866", \
            "0.477586, 0.478314, 0.48069, 0.48826, 0.49983", \
            "0.476672, 0.476543, 0.47748, 0.48165, 0.48958");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("2.70173, 2.6276, 2.43186, 2.04609, 1.41111", \
            "2.64434, 2.56958, 2.37529, 1.99574, 1.37386", \
            "2.60066, 2.52509, 2.32857, 1.95082, 1.33859", \
            "2.65714, 2.5824, 2.3803, 1.9867, 1.35521", \
            "2.99683, 2.91874, 2.70558, 2.27555, 1.55366");
        }
      }
    }
  }

  cell (lcbcvsl_4) {
    area : 103.219;
    cell_leakage_power : 575.115;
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
      when : "!CLK";
      value : 308.545;
    }
    leakage_power () {
      when : "CLK";
      value : 841.686;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0341884;
      rise_capacitance : 0.0341835;
      fall_capacitance : 0.0341884;
      fanout_load : 0;
    }
    pin (Y) {
      direction : output;
      function : "!CLK";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.947717;
      max_fanout : 8;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.699191, 0.768262, 0.921902, 1.29417, 2.56383", \
            "0.747653, 0.816744, 0.970369, 1.34264, 2.61233", \
            "0.875196, 0.944277, 1.09793, 1.47018, 2.73982", \
            "1.18761, 1.25674, 1.41034, 1.78255, 3.05224", \
            "1.8456, 1.91641, 2.0719, 2.443, 3.71177");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.08855, 0.148879, 0.311703, 0.812913, 2.63591", \
            "0.0885154, 0.148904, 0.311675, 0.812877, 2.63601", \
            "0.0884699, 0.148878, 0.311661, 0.812861, 2.63593", \
            "0.0884477, 0.148878, 0.311673, 0.812857, 2.63588", \
            "0.0936498, 0.154641, 0.315709, 0.813031, 2.63617");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.95246, 1.03839, 1.21845, 1.57774, 2.58906", \
            "1.00647, 1.09227, 1.27235, 1.63171, 2.64304", \
            "1.15121, 1.23704, 1.41712, 1.77654, 2.7879", \
            "1.51056, 1.59645, 1.7766, 2.136, 3.14737", \
            "2.3231, 2.40902, 2.58914, 2.94849, 3.95977");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.142944, 0.210431, 0.355858, 0.701814, 1.94757", \
            "0.14276, 0.21063, 0.355902, 0.70213, 1.94808", \
            "0.142839, 0.210574, 0.355843, 0.70204, 1.94781", \
            "0.142914, 0.210527, 0.355734, 0.7021, 1.94731", \
            "0.142956, 0.210445, 0.355918, 0.702068, 1.94787");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.468022, 0.448582, 0.43141, 0.42209, 0.41773", \
            "0.466474, 0.447062, 0.42994, 0.42068, 0.4163", \
            "0.464928, 0.445534, 0.42848, 0.4193, 0.41486", \
            "0.464213, 0.444844, 0.42773, 0.4185, 0.4139", \
            "0.484294, 0.463203, 0.44242, 0.42956, 0.42264");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.456042, 0.42396, 0.378518, 0.34271, 0.316406", \
            "0.45525, 0.423171, 0.377729, 0.341939, 0.315641", \
            "0.458736, 0.426668, 0.381254, 0.345495, 0.319225", \
            "0.479301, 0.447249, 0.40187, 0.366148, 0.339907", \
            "0.526659, 0.494588, 0.449096, 0.413177, 0.38688");
        }
      }
    }
  }
}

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
      capacitance : 0.00425903;
      rise_capacitance : 0.00425903;
      fall_capacitance : 0.00425825;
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
          values ("0.0307657, 0.0517985, 0.106684, 0.284186, 0.830424", \
            "0.0504743, 0.0812918, 0.140828, 0.316272, 0.861207", \
            "0.0847508, 0.131445, 0.21592, 0.402278, 0.941811", \
            "0.146458, 0.216678, 0.341537, 0.595375, 1.14844", \
            "0.271357, 0.376386, 0.564319, 0.93697, 1.66087");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0228684, 0.0449025, 0.120856, 0.371924, 1.14246", \
            "0.0393102, 0.064718, 0.12787, 0.371802, 1.14162", \
            "0.0705991, 0.107058, 0.177099, 0.386147, 1.14165", \
            "0.127269, 0.184193, 0.281503, 0.497219, 1.16317", \
            "0.241006, 0.330107, 0.482556, 0.775347, 1.41021");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0266444, 0.0490319, 0.10545, 0.287904, 0.850657", \
            "0.0323416, 0.0651551, 0.129297, 0.30945, 0.870519", \
            "0.0330516, 0.0808269, 0.170782, 0.369724, 0.924539", \
            "0.0163711, 0.0855728, 0.213598, 0.485498, 1.06877", \
            "-0.0514682, 0.048482, 0.234387, 0.620264, 1.39729");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0221061, 0.0429455, 0.11466, 0.353581, 1.09129", \
            "0.0401781, 0.065969, 0.125001, 0.353627, 1.09135", \
            "0.0752259, 0.113197, 0.183324, 0.376566, 1.09161", \
            "0.140911, 0.200726, 0.301258, 0.514742, 1.12876", \
            "0.275149, 0.370405, 0.528459, 0.827137, 1.44861");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0443005, 0.043396, 0.044046, 0.04601, 0.04575", \
            "0.0651677, 0.059709, 0.053453, 0.05002, 0.04742", \
            "0.123162, 0.112763, 0.096566, 0.07599, 0.06008", \
            "0.266938, 0.25172, 0.223304, 0.17556, 0.12088", \
            "0.630546, 0.610584, 0.568843, 0.48453, 0.35544");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00893757, -0.009466, -0.00923083, -0.0088741, -0.00869499", \
            "0.0114326, 0.00605348, 0.000238276, -0.00441312, -0.00694017", \
            "0.0692417, 0.0587432, 0.0421427, 0.0216803, 0.00578213", \
            "0.212958, 0.197713, 0.168505, 0.119257, 0.0653081", \
            "0.576591, 0.55665, 0.514532, 0.426523, 0.295032");
        }
      }
    }
  }

  cell (inv_4) {
    area : 25.8048;
    cell_leakage_power : 5.9572;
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
      value : 0.111505;
    }
    leakage_power () {
      when : "A";
      value : 11.8029;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0168035;
      rise_capacitance : 0.0168035;
      fall_capacitance : 0.0168018;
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
          values ("0.0290679, 0.0489506, 0.105511, 0.26691, 0.829362", \
            "0.0478207, 0.0773781, 0.139591, 0.298619, 0.859993", \
            "0.0806214, 0.12563, 0.214303, 0.385375, 0.94055", \
            "0.140216, 0.207995, 0.339241, 0.574427, 1.14722", \
            "0.262075, 0.363254, 0.561104, 0.907225, 1.65962");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0213532, 0.0412627, 0.119014, 0.346518, 1.14015", \
            "0.0370555, 0.0611684, 0.12631, 0.346719, 1.13915", \
            "0.0669866, 0.102223, 0.175527, 0.363739, 1.13949", \
            "0.121479, 0.176798, 0.279497, 0.478232, 1.16056", \
            "0.232053, 0.318295, 0.479333, 0.750621, 1.40778");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0246863, 0.0460413, 0.104112, 0.270009, 0.849392", \
            "0.0294444, 0.0608535, 0.127962, 0.29145, 0.869056", \
            "0.0287837, 0.0746364, 0.168901, 0.352328, 0.923071", \
            "0.0100522, 0.076648, 0.211262, 0.462429, 1.0672", \
            "-0.0604101, 0.035343, 0.231098, 0.588314, 1.3955");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0205685, 0.0395875, 0.112719, 0.330087, 1.08984", \
            "0.037993, 0.0626289, 0.123476, 0.330178, 1.08928", \
            "0.0716923, 0.10832, 0.18181, 0.356096, 1.08857", \
            "0.135227, 0.193058, 0.298708, 0.496004, 1.12691", \
            "0.266133, 0.358485, 0.52499, 0.802432, 1.44746");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.166609, 0.162553, 0.16541, 0.17112, 0.1721", \
            "0.251524, 0.230053, 0.20299, 0.1881, 0.1786", \
            "0.484898, 0.445011, 0.37644, 0.29767, 0.2294", \
            "1.06124, 1.00367, 0.88476, 0.70547, 0.4733", \
            "2.51704, 2.44184, 2.26811, 1.95458, 1.4134");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("-0.0452452, -0.0477003, -0.04675, -0.0453339, -0.0445461", \
            "0.0379522, 0.0166695, -0.0085797, -0.0265927, -0.0375335", \
            "0.270707, 0.230363, 0.159792, 0.0814805, 0.0134529", \
            "0.84696, 0.789095, 0.666432, 0.480655, 0.251565", \
            "2.30288, 2.22767, 2.05169, 1.72382, 1.17102");
        }
      }
    }
  }

  cell (buf_2) {
    area : 22.5792;
    cell_leakage_power : 4.46816;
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
      value : 5.92982;
    }
    leakage_power () {
      when : "A";
      value : 3.0065;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00442333;
      rise_capacitance : 0.00442333;
      fall_capacitance : 0.00442331;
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
          values ("0.0742167, 0.0963924, 0.152101, 0.329821, 0.875968", \
            "0.0944754, 0.116979, 0.172135, 0.349571, 0.895829", \
            "0.118695, 0.143427, 0.198744, 0.374862, 0.921269", \
            "0.137287, 0.166611, 0.225421, 0.403374, 0.948744", \
            "0.122803, 0.159485, 0.226938, 0.411738, 0.971279");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.020583, 0.0450976, 0.12004, 0.370349, 1.14199", \
            "0.0233104, 0.0469633, 0.120346, 0.37037, 1.1414", \
            "0.0296503, 0.0525535, 0.122647, 0.369579, 1.1406", \
            "0.0407064, 0.0646761, 0.131619, 0.374766, 1.14191", \
            "0.0594156, 0.087045, 0.15226, 0.395968, 1.15788");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0755544, 0.0996413, 0.157452, 0.340043, 0.903075", \
            "0.106746, 0.131183, 0.188497, 0.370614, 0.933597", \
            "0.161127, 0.187827, 0.245986, 0.427016, 0.989351", \
            "0.252789, 0.283822, 0.347005, 0.530278, 1.09122", \
            "0.421367, 0.459087, 0.531822, 0.725511, 1.30104");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.020419, 0.0440622, 0.114356, 0.352401, 1.09091", \
            "0.0233218, 0.0462197, 0.11485, 0.352451, 1.09073", \
            "0.0304156, 0.0532391, 0.118171, 0.352477, 1.09082", \
            "0.0427781, 0.0677555, 0.130533, 0.357526, 1.09026", \
            "0.0634037, 0.092667, 0.1567, 0.383934, 1.10581");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.071401, 0.07009, 0.071725, 0.07521, 0.0762", \
            "0.096625, 0.091585, 0.089582, 0.09115, 0.09255", \
            "0.169526, 0.158954, 0.150586, 0.14559, 0.14678", \
            "0.347387, 0.328182, 0.310361, 0.29553, 0.28662", \
            "0.781754, 0.751206, 0.71818, 0.68536, 0.65923");
        }
        fall_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.128998, 0.127897, 0.128881, 0.129916, 0.130383", \
            "0.154398, 0.149546, 0.147484, 0.147362, 0.147596", \
            "0.227659, 0.217049, 0.208524, 0.203776, 0.202229", \
            "0.405571, 0.386999, 0.368321, 0.352988, 0.345445", \
            "0.838349, 0.81052, 0.776121, 0.740485, 0.717181");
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
      capacitance : 0.0215048;
      rise_capacitance : 0.0193121;
      fall_capacitance : 0.0215048;
      fanout_load : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_2 ("0.306053, 0.319501, 0.475978");
          values ("0.274467, 0.253067, 0.174167", \
            "0.449467, 0.428067, 0.349167", \
            "1.41417, 1.40797, 1.32857");
        }
        fall_constraint (constraint_3x3) {
          index_2 ("0.102524, 0.17335, 0.507245");
          values ("0.571767, 0.609467, 0.933167", \
            "0.671767, 0.684467, 1.05847", \
            "1.49707, 1.53507, 1.93417");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.179688, -0.0796875, 0.695312", \
            "-0.354688, -0.254688, 0.520312", \
            "-1.12969, -1.05469, -0.279688");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.378906, -0.603906, -2.02891", \
            "-0.428906, -0.678906, -2.10391", \
            "-0.828906, -1.10391, -2.75391");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00245247, -0.00245239, -0.00245265, -0.00245443, -0.00245585");
        }
        fall_power (energy_5) {
          values ("0.0038851, 0.00312543, 0.00294362, 0.00291663, 0.00290538");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00774144;
      rise_capacitance : 0.00773856;
      fall_capacitance : 0.00774144;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("0.514844, 0.649922, 2.135", \
            "0.600249, 0.736164, 2.42667", \
            "2.135, 2.42667, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-0.00197528, -0.00197665, -0.00197872, -0.00198124, -0.00198242");
        }
        fall_power (energy_5) {
          values ("0.00197829, 0.00197834, 0.0019797, 0.00198169, 0.00198253");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.0033383, -0.00333752, -0.0033413, -0.00334598, -0.00334817");
        }
        fall_power (energy_5) {
          values ("0.00333892, 0.00333848, 0.00334164, 0.00334648, 0.00334801");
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
          values ("0.257033, 0.300014, 0.414887, 0.649423, 1.18978", \
            "0.236273, 0.27916, 0.393825, 0.628286, 1.16867", \
            "0.167153, 0.21117, 0.326659, 0.560729, 1.10111", \
            "-0.0295957, 0.0165119, 0.133862, 0.367698, 0.908065", \
            "-0.583425, -0.533215, -0.410811, -0.17845, 0.360761");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0688586, 0.105608, 0.241089, 0.559375, 1.30415", \
            "0.0689059, 0.10571, 0.240833, 0.55936, 1.30435", \
            "0.0717886, 0.10908, 0.242465, 0.5587, 1.30437", \
            "0.0769601, 0.115539, 0.245892, 0.560234, 1.30487", \
            "0.0877161, 0.128778, 0.254775, 0.561929, 1.3051");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.20084, 1.2774, 1.46064, 1.74266, 2.25407", \
            "1.26881, 1.34541, 1.52869, 1.81069, 2.3221", \
            "1.43909, 1.51563, 1.69886, 1.98078, 2.49214", \
            "1.83642, 1.91295, 2.0959, 2.37773, 2.88905", \
            "2.83507, 2.91159, 3.09444, 3.37618, 3.88744");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.160238, 0.2246, 0.373119, 0.617975, 1.14339", \
            "0.160269, 0.224595, 0.37315, 0.61794, 1.14337", \
            "0.160272, 0.224596, 0.373201, 0.617942, 1.14336", \
            "0.160287, 0.224627, 0.373262, 0.617952, 1.14341", \
            "0.160233, 0.224624, 0.373207, 0.617955, 1.1436");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.169852, 0.168675, 0.168234, 0.168921, 0.169061", \
            "0.170612, 0.169394, 0.168853, 0.169509, 0.169659", \
            "0.173625, 0.172187, 0.17123, 0.171692, 0.171799", \
            "0.180461, 0.178611, 0.176984, 0.176971, 0.176905", \
            "0.19622, 0.193573, 0.190623, 0.189433, 0.188926");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.260469, 0.256846, 0.249295, 0.242255, 0.236132", \
            "0.260263, 0.256647, 0.2491, 0.242055, 0.235931", \
            "0.260173, 0.256551, 0.248989, 0.241933, 0.235797", \
            "0.259961, 0.256314, 0.248716, 0.241637, 0.235486", \
            "0.267483, 0.263827, 0.256209, 0.249106, 0.242936");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.273786, 0.316773, 0.431643, 0.666178, 1.20653", \
            "0.318195, 0.361174, 0.475963, 0.710452, 1.25085", \
            "0.435215, 0.4779, 0.591861, 0.825881, 1.36629", \
            "0.695827, 0.743926, 0.860432, 1.09109, 1.62962", \
            "1.17528, 1.23725, 1.37916, 1.6091, 2.14158");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0688587, 0.105564, 0.240879, 0.559407, 1.30413", \
            "0.0688626, 0.105597, 0.241115, 0.559368, 1.30434", \
            "0.0689882, 0.10589, 0.241409, 0.559403, 1.30431", \
            "0.0849433, 0.123569, 0.248527, 0.559895, 1.30447", \
            "0.120891, 0.168615, 0.28972, 0.570391, 1.30611");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.17503, 1.2517, 1.43499, 1.71701, 2.22839", \
            "1.19781, 1.27436, 1.45747, 1.73937, 2.25068", \
            "1.24171, 1.31818, 1.50111, 1.78293, 2.29416", \
            "1.36533, 1.44179, 1.6246, 1.90638, 2.41763", \
            "1.62441, 1.70075, 1.88348, 2.1649, 2.67631");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.160292, 0.2246, 0.373011, 0.617948, 1.14341", \
            "0.160246, 0.224545, 0.373269, 0.618004, 1.14341", \
            "0.160241, 0.224652, 0.373269, 0.617877, 1.14343", \
            "0.160248, 0.224648, 0.373141, 0.617965, 1.14341", \
            "0.160015, 0.224219, 0.372764, 0.617357, 1.1436");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.172005, 0.170828, 0.170387, 0.171072, 0.171214", \
            "0.172679, 0.171498, 0.171019, 0.171693, 0.17185", \
            "0.177678, 0.176381, 0.175514, 0.17598, 0.176151", \
            "0.204758, 0.202474, 0.199532, 0.198323, 0.197628", \
            "0.269423, 0.265121, 0.258625, 0.253904, 0.25016");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.254982, 0.25138, 0.243844, 0.236791, 0.230654", \
            "0.252064, 0.248429, 0.240852, 0.233785, 0.227629", \
            "0.247958, 0.244307, 0.236697, 0.229606, 0.223429", \
            "0.254498, 0.250841, 0.243218, 0.236123, 0.229949", \
            "0.279003, 0.275343, 0.267737, 0.260661, 0.254501");
        }
      }
    }
  }

  cell (pglatch) {
    area : 51.6096;
    cell_leakage_power : 4.79255;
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
      value : 6.01101;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 5.3957;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 3.66625;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 3.00771;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 4.75964;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 5.91499;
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
      capacitance : 0.00965722;
      rise_capacitance : 0.00965683;
      fall_capacitance : 0.00965722;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.0331667, 0.0831667, 0.0581667", \
            "0.00816667, 0.0831667, 0.0331667", \
            "-0.141833, 0.00816667, 0.108167");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0585667, 0.108567, 0.308567", \
            "0.00856667, 0.208567, 0.508567", \
            "-0.416433, -0.166433, 1.10857");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.015625, -0.040625, -0.015625", \
            "0.009375, -0.065625, 0.009375", \
            "0.159375, 0.009375, -0.065625");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0390625, -0.0890625, -0.289062", \
            "0.0109375, -0.189063, -0.414062", \
            "0.435937, 0.185937, -1.03906");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.0134778, -0.0134738, -0.0134716, -0.0134734, -0.0134773");
        }
        fall_power (energy_5) {
          values ("0.0134813, 0.0134766, 0.0134744, 0.0134748, 0.0134776");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00728564;
      rise_capacitance : 0.00728564;
      fall_capacitance : 0.00728525;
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
          values ("-0.00603596, 0.0133573, 0.0703253, 0.213305, 0.576273");
        }
        fall_power (energy_5) {
          values ("0.0769066, 0.0973427, 0.154834, 0.298092, 0.661132");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.011507, 0.00788174, 0.0650663, 0.208075, 0.570917");
        }
        fall_power (energy_5) {
          values ("0.0834787, 0.10461, 0.162492, 0.305964, 0.669065");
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
          values ("0.123206, 0.157959, 0.269607, 0.502061, 1.0399", \
            "0.141141, 0.175199, 0.286823, 0.519902, 1.05814", \
            "0.162498, 0.19692, 0.30858, 0.541883, 1.08094", \
            "0.179826, 0.217255, 0.331873, 0.567273, 1.10681", \
            "0.164272, 0.208834, 0.330856, 0.578423, 1.13077");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0427231, 0.0846059, 0.234191, 0.556035, 1.30377", \
            "0.0440685, 0.085167, 0.234149, 0.556544, 1.30467", \
            "0.0485457, 0.0879353, 0.235371, 0.556437, 1.30476", \
            "0.0586309, 0.096431, 0.24218, 0.558737, 1.3049", \
            "0.0755598, 0.11512, 0.259374, 0.583484, 1.31959");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.118294, 0.146645, 0.235808, 0.421338, 0.85146", \
            "0.145521, 0.173669, 0.263025, 0.449072, 0.879525", \
            "0.199162, 0.22841, 0.318393, 0.504666, 0.935728", \
            "0.289614, 0.323607, 0.418599, 0.607508, 1.03869", \
            "0.453547, 0.49572, 0.60248, 0.805174, 1.25206");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0307624, 0.0626896, 0.177639, 0.426035, 1.00592", \
            "0.0318012, 0.063205, 0.177556, 0.426524, 1.00452", \
            "0.0369724, 0.0668705, 0.178731, 0.426552, 1.00549", \
            "0.0490908, 0.0787198, 0.187398, 0.429428, 1.00644", \
            "0.0677535, 0.101687, 0.209798, 0.457273, 1.02378");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0160991, 0.0175334, 0.019153, 0.019935, 0.020151", \
            "0.0351838, 0.0361579, 0.037751, 0.038826, 0.0392", \
            "0.091541, 0.091929, 0.092941, 0.09399, 0.094715", \
            "0.234119, 0.233698, 0.233763, 0.234126, 0.23477", \
            "0.598676, 0.597419, 0.595739, 0.595191, 0.59458");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.119823, 0.121159, 0.122609, 0.123183, 0.123429", \
            "0.136481, 0.137524, 0.139037, 0.139813, 0.140189", \
            "0.192056, 0.192541, 0.193703, 0.194628, 0.19518", \
            "0.334856, 0.334551, 0.33473, 0.335322, 0.335909", \
            "0.699431, 0.698213, 0.696565, 0.695978, 0.696076");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.148423, 0.18331, 0.29516, 0.52779, 1.06562", \
            "0.167525, 0.202366, 0.314332, 0.546846, 1.0847", \
            "0.182698, 0.217504, 0.329268, 0.561914, 1.09995", \
            "0.183974, 0.218676, 0.330527, 0.562578, 1.10064", \
            "0.139473, 0.173994, 0.285733, 0.518394, 1.05639");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0427002, 0.0846347, 0.234171, 0.556536, 1.30401", \
            "0.0426682, 0.0845797, 0.234454, 0.556332, 1.30371", \
            "0.0427005, 0.0846358, 0.234238, 0.555631, 1.30469", \
            "0.0428026, 0.0846547, 0.234341, 0.554363, 1.30423", \
            "0.0429447, 0.0846989, 0.234276, 0.556227, 1.30242");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.128349, 0.15677, 0.246043, 0.431748, 0.861699", \
            "0.1335, 0.161881, 0.251257, 0.436828, 0.867197", \
            "0.109437, 0.137651, 0.227049, 0.412638, 0.843377", \
            "-0.00228682, 0.0257696, 0.115297, 0.301242, 0.73147", \
            "-0.378425, -0.350543, -0.261375, -0.0752694, 0.35547");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0307502, 0.062664, 0.177644, 0.426585, 1.0061", \
            "0.0307888, 0.0627391, 0.177607, 0.425959, 1.00582", \
            "0.0311967, 0.0629118, 0.177262, 0.425598, 1.00568", \
            "0.0318762, 0.0633755, 0.177669, 0.424988, 1.0038", \
            "0.0328655, 0.0639649, 0.177784, 0.42475, 1.00314");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0146294, 0.0161198, 0.017819, 0.018674, 0.018895", \
            "0.0348756, 0.0363501, 0.038053, 0.03886, 0.039137", \
            "0.093003, 0.094452, 0.096087, 0.096932, 0.097254", \
            "0.238265, 0.239646, 0.241411, 0.241927, 0.24235", \
            "0.60674, 0.608017, 0.609613, 0.610578, 0.61057");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.101914, 0.103306, 0.104835, 0.105493, 0.105849", \
            "0.128826, 0.130149, 0.1317, 0.132403, 0.132785", \
            "0.20676, 0.207941, 0.20952, 0.210337, 0.210782", \
            "0.390683, 0.391624, 0.393142, 0.394116, 0.394684", \
            "0.826069, 0.826774, 0.828131, 0.829041, 0.829853");
        }
      }
    }
  }

  cell (lcbso_4) {
    area : 193.536;
    cell_leakage_power : 7.27086;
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
      value : 1.89702;
    }
    leakage_power () {
      when : "CLK";
      value : 12.6447;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.116414;
      rise_capacitance : 0.116392;
      fall_capacitance : 0.116414;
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
          values ("0.206603, 0.227647, 0.287904, 0.454463, 1.02089", \
            "0.255292, 0.275963, 0.335308, 0.501128, 1.06855", \
            "0.368189, 0.389024, 0.447944, 0.612883, 1.17958", \
            "0.547956, 0.570888, 0.630431, 0.795232, 1.36083", \
            "0.813603, 0.842561, 0.906239, 1.07082, 1.63636");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0408374, 0.0628007, 0.140514, 0.367996, 1.15748", \
            "0.0415564, 0.0633721, 0.140599, 0.368169, 1.15799", \
            "0.0429632, 0.0643423, 0.140749, 0.367998, 1.15741", \
            "0.0497914, 0.0694431, 0.142459, 0.368342, 1.15737", \
            "0.0647149, 0.083405, 0.14778, 0.368977, 1.15891");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.045114, 0.0553791, 0.0902565, 0.190784, 0.495463", \
            "0.0979951, 0.110981, 0.142994, 0.238828, 0.538805", \
            "0.216524, 0.234837, 0.279982, 0.371539, 0.656164", \
            "0.486472, 0.509912, 0.569944, 0.689868, 0.947326", \
            "1.06892, 1.09198, 1.15034, 1.27334, 1.58764");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0307848, 0.0456982, 0.100037, 0.245636, 0.561925", \
            "0.0621355, 0.0706384, 0.110502, 0.243489, 0.558681", \
            "0.137632, 0.150302, 0.178137, 0.268881, 0.555528", \
            "0.293746, 0.312193, 0.347526, 0.398908, 0.576796", \
            "0.472586, 0.490797, 0.528758, 0.590965, 0.780607");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.664569, 0.67273, 0.69026, 0.71639, 0.7286", \
            "0.654165, 0.65776, 0.6671, 0.68686, 0.7068", \
            "0.65243, 0.65381, 0.65863, 0.67067, 0.6852", \
            "0.649785, 0.64955, 0.65207, 0.65816, 0.6641", \
            "0.665966, 0.66497, 0.66509, 0.66807, 0.6681");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("3.40781, 3.35352, 3.21386, 2.95784, 2.25099", \
            "3.46862, 3.39095, 3.21846, 2.93053, 2.21225", \
            "3.88107, 3.78129, 3.56766, 3.15807, 2.32101", \
            "4.723, 4.62722, 4.3527, 3.75552, 2.66489", \
            "5.62455, 5.51527, 5.21629, 4.57715, 3.32692");
        }
      }
    }
  }

  cell (lcbcvsl_4) {
    area : 103.219;
    cell_leakage_power : 7.03844;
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
      value : 1.28089;
    }
    leakage_power () {
      when : "CLK";
      value : 12.796;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0387136;
      rise_capacitance : 0.0387093;
      fall_capacitance : 0.0387136;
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
          values ("0.223504, 0.245814, 0.303495, 0.466115, 1.02861", \
            "0.27186, 0.294188, 0.351873, 0.514503, 1.07698", \
            "0.393358, 0.415743, 0.473308, 0.63581, 1.19826", \
            "0.608955, 0.632893, 0.690503, 0.852032, 1.41403", \
            "0.951257, 0.978962, 1.03917, 1.19894, 1.75927");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0263055, 0.0474913, 0.122241, 0.347638, 1.14009", \
            "0.0263268, 0.0474868, 0.12221, 0.347627, 1.14007", \
            "0.0266533, 0.0477795, 0.122302, 0.347644, 1.13938", \
            "0.0305276, 0.0516731, 0.123486, 0.347655, 1.14039", \
            "0.0389134, 0.0613742, 0.128388, 0.348124, 1.13857");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.400095, 0.439661, 0.524518, 0.70319, 1.24509", \
            "0.445263, 0.484857, 0.56974, 0.748405, 1.29029", \
            "0.538852, 0.578421, 0.663304, 0.841956, 1.38384", \
            "0.702624, 0.742234, 0.827234, 1.00578, 1.54759", \
            "1.02346, 1.06318, 1.14822, 1.32681, 1.86849");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0713526, 0.103504, 0.173258, 0.3502, 1.02134", \
            "0.0713398, 0.10353, 0.173239, 0.350186, 1.02134", \
            "0.0713718, 0.103509, 0.173256, 0.350112, 1.02123", \
            "0.0715801, 0.103698, 0.173493, 0.350209, 1.02133", \
            "0.0720002, 0.104202, 0.174083, 0.350685, 1.02096");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.597403, 0.580373, 0.56942, 0.56551, 0.5631", \
            "0.595177, 0.578161, 0.56719, 0.56334, 0.561", \
            "0.602732, 0.584917, 0.57243, 0.56763, 0.5661", \
            "0.644048, 0.62086, 0.59951, 0.58648, 0.5803", \
            "0.739386, 0.70656, 0.66929, 0.63954, 0.6155");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.763112, 0.705325, 0.61592, 0.539193, 0.479715", \
            "0.774279, 0.716506, 0.627125, 0.55043, 0.490927", \
            "0.811082, 0.753304, 0.663873, 0.587043, 0.527529", \
            "0.875681, 0.817804, 0.727933, 0.650315, 0.590011", \
            "0.988857, 0.930702, 0.839933, 0.760761, 0.69927");
        }
      }
    }
  }
}

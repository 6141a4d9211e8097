/* urlac at typ_1p20V_3p30V_25C, written by python3 -m urlac.characterise from ngspice runs on the extracted cells; do not edit */
library (urlac_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  default_max_transition : 2.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDDH, 3.3);
  voltage_map (VDDL, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 0.496854;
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
      value : 0.295908;
    }
    leakage_power () {
      when : "A";
      value : 0.697801;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00444315;
      rise_capacitance : 0.00444315;
      fall_capacitance : 0.00434761;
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
          values ("0.0386365, 0.0675469, 0.147719, 0.405272, 1.19586", \
            "0.0596069, 0.0994695, 0.180726, 0.436927, 1.22701", \
            "0.0957602, 0.153519, 0.262649, 0.520679, 1.30804", \
            "0.158329, 0.243819, 0.398773, 0.728153, 1.51083", \
            "0.279194, 0.406428, 0.635904, 1.10086, 2.04107");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0282868, 0.0638871, 0.17758, 0.544297, 1.67422", \
            "0.0465229, 0.0809075, 0.179999, 0.545449, 1.67463", \
            "0.0797006, 0.125797, 0.222108, 0.549005, 1.67451", \
            "0.140245, 0.208547, 0.333228, 0.637394, 1.67566", \
            "0.258161, 0.365138, 0.547311, 0.927194, 1.85571");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0342952, 0.0615064, 0.134923, 0.370698, 1.09608", \
            "0.0442245, 0.0839862, 0.161139, 0.395896, 1.12051", \
            "0.0518686, 0.109822, 0.218942, 0.462589, 1.18392", \
            "0.0473455, 0.131666, 0.287269, 0.616111, 1.34559", \
            "0.00249825, 0.125811, 0.353282, 0.821133, 1.75889");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0249134, 0.0542235, 0.150485, 0.463644, 1.42701", \
            "0.0444404, 0.0754384, 0.155335, 0.463805, 1.4277", \
            "0.0805444, 0.12471, 0.209619, 0.47313, 1.42717", \
            "0.146767, 0.215122, 0.332765, 0.591355, 1.4374", \
            "0.278668, 0.387666, 0.568389, 0.92025, 1.68945");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0333723, 0.033949, 0.03527, 0.036755, -0.01108", \
            "0.0421353, 0.039463, 0.037513, 0.037402, -0.01298", \
            "0.069061, 0.062583, 0.053851, 0.045657, -0.01534", \
            "0.137892, 0.127163, 0.109428, 0.083469, -0.01268", \
            "0.313906, 0.298845, 0.269515, 0.21699, 0.00128");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00877543, -0.00810562, -0.00719837, -0.00660878, -0.00638921", \
            "-0.000280803, -0.00265672, -0.00446157, -0.00549221, -0.0059803", \
            "0.0267133, 0.0204484, 0.0120354, 0.00361544, -0.00193105", \
            "0.0957668, 0.0856684, 0.0680256, 0.0426888, 0.0195511", \
            "0.271972, 0.258058, 0.230106, 0.177586, 0.11106");
        }
      }
    }
  }

  cell (tiehl) {
    area : 16.128;
    cell_leakage_power : 0.000102999;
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
      value : 0.000102999;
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
    cell_leakage_power : 0.86023;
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
      value : 0.660883;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.68241;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.18389;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.442422;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.749353;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.442423;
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
      capacitance : 0.0204373;
      rise_capacitance : 0.0187551;
      fall_capacitance : 0.0204373;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.57299, 0.56787, 0.5088", \
            "0.77612, 0.771, 0.71192", \
            "1.99547, 1.99122, 1.94136");
        }
        fall_constraint (constraint_3x3) {
          values ("0.64108, 0.67571, 1.02825", \
            "0.76804, 0.82766, 1.18023", \
            "1.70758, 1.74237, 2.1696");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.320312, -0.245312, 0.379688", \
            "-0.519531, -0.469531, 0.155469", \
            "-1.8, -1.725, -1.15");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.53125, -0.78125, -2.28125", \
            "-0.660156, -0.910156, -2.41016", \
            "-1.35312, -1.60312, -3.20312");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00235016, -0.00235006, -0.00235016, -0.00235088, -0.00237355");
        }
        fall_power (energy_5) {
          values ("0.00340244, 0.00269525, 0.0024874, 0.0024489, 0.00243484");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00723349;
      rise_capacitance : 0.00713667;
      fall_capacitance : 0.00723349;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("0.630078, 0.788174, 2.135", \
            "0.779805, 0.959682, 2.42667", \
            "2.135, 2.42667, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-0.000281517, -0.000281592, -0.000284351, -0.000293809, -0.000326392");
        }
        fall_power (energy_5) {
          values ("0.00168451, 0.00168402, 0.00168311, 0.00168054, 0.00166595");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00279865, -0.00279679, -0.00279872, -0.00280366, -0.00281535");
        }
        fall_power (energy_5) {
          values ("0.0027986, 0.00279748, 0.00279837, 0.00280267, 0.00282346");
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
          values ("0.462751, 0.534664, 0.713495, 1.06211, 1.86333", \
            "0.45086, 0.522773, 0.701549, 1.05009, 1.85139", \
            "0.407424, 0.479292, 0.657665, 1.00586, 1.80697", \
            "0.258847, 0.334038, 0.516644, 0.864842, 1.66568", \
            "-0.18981, -0.109184, 0.0820541, 0.430009, 1.23026");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.115299, 0.173821, 0.364558, 0.826284, 1.92274", \
            "0.11535, 0.173796, 0.364419, 0.826529, 1.92267", \
            "0.116826, 0.175045, 0.365133, 0.826514, 1.92266", \
            "0.123943, 0.184695, 0.371392, 0.827807, 1.92232", \
            "0.137216, 0.201621, 0.384865, 0.830639, 1.9239");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.76343, 1.87895, 2.15347, 2.57126, 3.31986", \
            "1.83427, 1.94973, 2.22436, 2.64209, 3.3907", \
            "2.01687, 2.13244, 2.40697, 2.82476, 3.57334", \
            "2.44964, 2.56515, 2.83953, 3.25735, 4.00594", \
            "3.5124, 3.62773, 3.90204, 4.31964, 5.06814");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.230064, 0.324757, 0.5451, 0.905803, 1.6762", \
            "0.229824, 0.324898, 0.545117, 0.905946, 1.67664", \
            "0.229811, 0.324773, 0.545119, 0.906092, 1.67665", \
            "0.229869, 0.32462, 0.545144, 0.906052, 1.67599", \
            "0.229761, 0.324919, 0.545128, 0.906151, 1.67624");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.14743, 0.14617, 0.145344, 0.145651, 0.14537", \
            "0.147653, 0.146395, 0.145559, 0.145853, 0.145586", \
            "0.149365, 0.148016, 0.146993, 0.14718, 0.146894", \
            "0.15376, 0.152165, 0.150745, 0.150551, 0.150249", \
            "0.163792, 0.161694, 0.159435, 0.15866, 0.15811");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.202712, 0.200014, 0.194671, 0.189967, 0.186395", \
            "0.202621, 0.199928, 0.194593, 0.189882, 0.186303", \
            "0.203075, 0.200389, 0.195051, 0.190343, 0.186738", \
            "0.203854, 0.201159, 0.195809, 0.191093, 0.187416", \
            "0.206384, 0.20366, 0.198311, 0.193546, 0.189607");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.475003, 0.546919, 0.725737, 1.07435, 1.87558", \
            "0.524897, 0.596807, 0.775617, 1.12423, 1.92545", \
            "0.653736, 0.725622, 0.904285, 1.25273, 2.05407", \
            "0.978754, 1.05006, 1.22727, 1.57454, 2.37556", \
            "1.73915, 1.8235, 2.01589, 2.35822, 3.15471");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.11532, 0.173828, 0.364976, 0.825911, 1.92274", \
            "0.115314, 0.173821, 0.364457, 0.826339, 1.92273", \
            "0.115349, 0.173854, 0.364398, 0.82655, 1.92272", \
            "0.115746, 0.174641, 0.365258, 0.826593, 1.92279", \
            "0.151644, 0.216403, 0.391621, 0.829711, 1.92314");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.74738, 1.86295, 2.13766, 2.55548, 3.30407", \
            "1.79327, 1.90888, 2.18345, 2.6013, 3.34988", \
            "1.8864, 2.00189, 2.27625, 2.69385, 3.44235", \
            "2.09977, 2.21512, 2.48935, 2.9069, 3.65536", \
            "2.60034, 2.71563, 2.98989, 3.40758, 4.15597");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.229842, 0.324938, 0.545119, 0.906118, 1.67705", \
            "0.229972, 0.324893, 0.545146, 0.905779, 1.67623", \
            "0.229789, 0.324743, 0.545102, 0.905897, 1.67711", \
            "0.22984, 0.324894, 0.545129, 0.905977, 1.67709", \
            "0.230203, 0.325285, 0.54528, 0.906223, 1.67715");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.149209, 0.14795, 0.147133, 0.147431, 0.147145", \
            "0.149308, 0.148047, 0.147222, 0.147522, 0.147216", \
            "0.150423, 0.149159, 0.148294, 0.148562, 0.148212", \
            "0.157393, 0.156009, 0.154739, 0.1547, 0.154062", \
            "0.190781, 0.188357, 0.185063, 0.183172, 0.180302");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.199711, 0.197031, 0.191703, 0.186995, 0.183061", \
            "0.199386, 0.196703, 0.191369, 0.186655, 0.182717", \
            "0.197712, 0.195015, 0.189652, 0.184923, 0.180971", \
            "0.19906, 0.196354, 0.190979, 0.186233, 0.182265", \
            "0.212951, 0.210236, 0.204849, 0.200092, 0.196088");
        }
      }
    }
  }
}

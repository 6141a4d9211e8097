/* urlac at slow_1p08V_3p00V_125C, cut down to wplatch and pglatch without power from a trial characterisation of pglatch's schematic */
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
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }

  cell (wplatch) {
    area : 58.0608;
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
            "-2.37187, -2.34687, -1.94687");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.835938, -1.08594, -2.66094", \
            "-1.03594, -1.28594, -2.86094", \
            "-1.88594, -2.13594, -3.73594");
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
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.90649, 3.09535, 3.54241, 4.21542, 5.40804", \
            "2.97893, 3.16819, 3.61511, 4.28822, 5.48076", \
            "3.16682, 3.3559, 3.80291, 4.47594, 5.66854", \
            "3.61897, 3.80806, 4.25508, 4.92809, 6.12068", \
            "4.74295, 4.93206, 5.37921, 6.05193, 7.24449");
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
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.9025, 3.09142, 3.53874, 4.21182, 5.40442", \
            "2.95609, 3.1452, 3.59253, 4.26541, 5.45798", \
            "3.08848, 3.27766, 3.72495, 4.39775, 5.59031", \
            "3.38287, 3.5719, 4.01898, 4.69166, 5.88413", \
            "4.0782, 4.26734, 4.71413, 5.38681, 6.57924");
        }
      }
    }
  }

  cell (pglatch) {
    area : 51.6096;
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
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00922497;
      rise_capacitance : 0.00922267;
      fall_capacitance : 0.00922497;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.0585667, 0.133567, 0.233567", \
            "0.0585667, 0.158567, 0.283567", \
            "0.00856667, 0.133567, 0.483567");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0839667, 0.158967, 0.333967", \
            "0.108967, 0.258967, 0.483967", \
            "-0.116033, 0.0839667, 1.28397");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.0390625, -0.114063, -0.189063", \
            "-0.0390625, -0.139063, -0.239063", \
            "0.0109375, -0.114062, -0.439063");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0625, -0.1375, -0.2875", \
            "-0.0875, -0.2375, -0.4375", \
            "0.1375, -0.0625, -1.2125");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00631357;
      rise_capacitance : 0.00631357;
      fall_capacitance : 0.00631337;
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
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.0485288;
      max_fanout : 0;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.254435, 0.33855, 0.603465, 1.15555, 2.43645", \
            "0.279989, 0.363488, 0.62914, 1.18168, 2.46297", \
            "0.332332, 0.415006, 0.681296, 1.23534, 2.51803", \
            "0.39566, 0.479307, 0.747042, 1.30252, 2.5866", \
            "0.470346, 0.56113, 0.839247, 1.40175, 2.68786");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.242424, 0.307898, 0.513141, 0.939278, 1.92725", \
            "0.270005, 0.335408, 0.54098, 0.967662, 1.95567", \
            "0.329809, 0.39616, 0.602966, 1.03087, 2.01965", \
            "0.424761, 0.492224, 0.701259, 1.13121, 2.12148", \
            "0.582217, 0.658155, 0.877354, 1.31374, 2.30751");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.29557, 0.379703, 0.644778, 1.19653, 2.47763", \
            "0.326452, 0.410569, 0.675667, 1.2276, 2.50851", \
            "0.370633, 0.454661, 0.71963, 1.27159, 2.55284", \
            "0.41582, 0.499793, 0.764679, 1.31665, 2.59824", \
            "0.457748, 0.541589, 0.806898, 1.35878, 2.64046");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.258152, 0.323658, 0.528805, 0.955093, 1.94289", \
            "0.28361, 0.349078, 0.554362, 0.980858, 1.96856", \
            "0.306323, 0.371837, 0.577621, 1.00419, 1.99243", \
            "0.282146, 0.347859, 0.554194, 0.980852, 1.96984", \
            "0.10078, 0.166587, 0.373486, 0.801311, 1.79047");
        }
      }
    }
  }
}

/* urlac at typ_1p20V_3p30V_25C, cut down to wplatch and pglatch without power from a trial characterisation of pglatch's schematic */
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
      capacitance : 0.0204392;
      rise_capacitance : 0.0179456;
      fall_capacitance : 0.0204392;
      fanout_load : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_2 ("0.403405, 0.419797, 0.668321");
          values ("0.541767, 0.539367, 0.437767", \
            "0.741767, 0.739367, 0.637767", \
            "1.97107, 1.96887, 1.86647");
        }
        fall_constraint (constraint_3x3) {
          index_2 ("0.132133, 0.19502, 0.539004");
          values ("0.901867, 0.921267, 1.27877", \
            "1.05177, 1.07127, 1.42877", \
            "2.07687, 2.09627, 2.45377");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.320312, -0.245312, 0.379688", \
            "-0.520312, -0.470313, 0.179688", \
            "-1.79531, -1.72031, -1.14531");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.53125, -0.78125, -2.28125", \
            "-0.65625, -0.90625, -2.40625", \
            "-1.33125, -1.60625, -3.23125");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00723258;
      rise_capacitance : 0.00713272;
      fall_capacitance : 0.00723258;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("0.814453, 0.989453, 2.135", \
            "0.964453, 1.11445, 2.42667", \
            "2.135, 2.42667, 4.17667");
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
          values ("0.462753, 0.534663, 0.713493, 1.06211, 1.86333", \
            "0.45086, 0.522773, 0.701549, 1.05009, 1.85139", \
            "0.407424, 0.479292, 0.657665, 1.00586, 1.80698", \
            "0.258825, 0.334038, 0.516644, 0.864849, 1.66568", \
            "-0.189843, -0.10918, 0.0820527, 0.43001, 1.23024");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.76342, 1.87896, 2.15348, 2.57128, 3.31989", \
            "1.83426, 1.94978, 2.22431, 2.64214, 3.39074", \
            "2.01688, 2.13243, 2.40693, 2.82475, 3.57337", \
            "2.44966, 2.5651, 2.8395, 3.25735, 4.00592", \
            "3.5124, 3.62778, 3.90204, 4.31965, 5.06814");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.475002, 0.54692, 0.725751, 1.07435, 1.87558", \
            "0.524911, 0.596808, 0.775617, 1.12422, 1.92545", \
            "0.653734, 0.725623, 0.904287, 1.25274, 2.05407", \
            "0.978754, 1.05007, 1.22727, 1.57447, 2.37556", \
            "1.73914, 1.8235, 2.0159, 2.35822, 3.15472");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.74737, 1.86299, 2.13763, 2.55548, 3.30407", \
            "1.79327, 1.90885, 2.1835, 2.60129, 3.34988", \
            "1.88633, 2.00176, 2.27621, 2.69386, 3.44236", \
            "2.09977, 2.21511, 2.48934, 2.90694, 3.65537", \
            "2.60034, 2.71576, 2.99001, 3.40755, 4.15597");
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
      capacitance : 0.00949576;
      rise_capacitance : 0.00949291;
      fall_capacitance : 0.00949576;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.0331667, 0.0831667, 0.108167", \
            "0.0331667, 0.108167, 0.133167", \
            "-0.0668333, 0.0581667, 0.283167");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0585667, 0.133567, 0.308567", \
            "0.0585667, 0.233567, 0.508567", \
            "-0.266433, -0.0414333, 1.23357");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.0273438, -0.0773438, -0.0523437", \
            "-0.00234375, -0.102344, -0.0773437", \
            "0.0976562, -0.0523438, -0.252344");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0507812, -0.100781, -0.300781", \
            "-0.0507812, -0.200781, -0.425781", \
            "0.299219, 0.0742188, -1.17578");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00661039;
      rise_capacitance : 0.00661039;
      fall_capacitance : 0.00661015;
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
          values ("0.166088, 0.218895, 0.384658, 0.729033, 1.52519", \
            "0.187325, 0.239195, 0.405486, 0.750646, 1.54747", \
            "0.215102, 0.266695, 0.433419, 0.779372, 1.57736", \
            "0.242491, 0.296072, 0.465555, 0.812485, 1.61195", \
            "0.249653, 0.31046, 0.488682, 0.849129, 1.65414");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.160807, 0.202879, 0.333747, 0.604556, 1.23235", \
            "0.18727, 0.229122, 0.360461, 0.631801, 1.25986", \
            "0.240455, 0.282672, 0.41526, 0.687434, 1.3162", \
            "0.333726, 0.378843, 0.513975, 0.787879, 1.41754", \
            "0.497751, 0.552423, 0.698855, 0.985803, 1.62102");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.195803, 0.248718, 0.414464, 0.758163, 1.55492", \
            "0.219783, 0.272657, 0.438289, 0.782744, 1.57895", \
            "0.243145, 0.295931, 0.46151, 0.80592, 1.60239", \
            "0.257303, 0.310025, 0.475738, 0.819225, 1.61665", \
            "0.2384, 0.290931, 0.456841, 0.80083, 1.59774");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.172239, 0.214338, 0.345151, 0.616028, 1.24369", \
            "0.187717, 0.229757, 0.360712, 0.631736, 1.25943", \
            "0.183959, 0.225932, 0.357137, 0.628915, 1.25645", \
            "0.113263, 0.155207, 0.286808, 0.558234, 1.18654", \
            "-0.164562, -0.122867, 0.00876278, 0.280683, 0.909295");
        }
      }
    }
  }
}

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
  default_fanout_load : 1;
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
      capacitance : 0.00426513;
      rise_capacitance : 0.00426513;
      fall_capacitance : 0.00387907;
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
          values ("0.0508739, 0.0962636, 0.221453, 0.621219, 1.8523", \
            "0.0744572, 0.128466, 0.252518, 0.652807, 1.88351", \
            "0.110388, 0.187653, 0.335783, 0.733092, 1.96211", \
            "0.167275, 0.278729, 0.486407, 0.934174, 2.1562", \
            "0.264135, 0.42843, 0.728474, 1.35491, 2.65853");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0396681, 0.101255, 0.280525, 0.858849, 2.6389", \
            "0.0605009, 0.11122, 0.280045, 0.859943, 2.63889", \
            "0.0968851, 0.16142, 0.308127, 0.859515, 2.63908", \
            "0.164918, 0.253159, 0.428564, 0.908978, 2.63878", \
            "0.296189, 0.430129, 0.668047, 1.20613, 2.71971");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0463501, 0.0844449, 0.189502, 0.525818, 1.56108", \
            "0.0652706, 0.114551, 0.219107, 0.555094, 1.59048", \
            "0.0871628, 0.160688, 0.29701, 0.63182, 1.66507", \
            "0.109382, 0.217359, 0.41538, 0.824326, 1.84975", \
            "0.120386, 0.279877, 0.570772, 1.16645, 2.33154");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0311808, 0.0790802, 0.220384, 0.677777, 2.08249", \
            "0.0529616, 0.0922205, 0.220473, 0.678091, 2.08213", \
            "0.0922987, 0.147679, 0.258283, 0.678235, 2.08202", \
            "0.163975, 0.246747, 0.39449, 0.753481, 2.08207", \
            "0.301641, 0.432635, 0.652568, 1.09854, 2.21674");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0262511, 0.027369, 0.028456, 0.029337, -0.0273", \
            "0.0291618, 0.028372, 0.028495, 0.029192, -0.0288", \
            "0.040553, 0.037119, 0.03336, 0.031125, -0.03196", \
            "0.071492, 0.064732, 0.054991, 0.043519, -0.03697", \
            "0.152361, 0.141879, 0.123417, 0.095072, -0.04441");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00699484, -0.00593913, -0.00505546, -0.00458483, -0.00442891", \
            "-0.00421204, -0.00473753, -0.00469816, -0.00449085, -0.00440203", \
            "0.00735064, 0.00417739, 0.000778149, -0.00186185, -0.00333407", \
            "0.0386699, 0.0325875, 0.0232121, 0.0120304, 0.00351483", \
            "0.119962, 0.11094, 0.0939636, 0.0660527, 0.0364201");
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
      capacitance : 0.0203253;
      rise_capacitance : 0.0181003;
      fall_capacitance : 0.0203253;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("1.26584, 1.26958, 1.23801", \
            "1.46896, 1.4727, 1.41612", \
            "2.76388, 2.76762, 2.71105");
        }
        fall_constraint (constraint_3x3) {
          values ("1.13103, 1.16409, 1.57121", \
            "1.30876, 1.36682, 1.74891", \
            "2.32438, 2.35745, 2.76455");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.671875, -0.646875, -0.196875", \
            "-0.894531, -0.869531, -0.419531", \
            "-2.3875, -2.3375, -1.9375");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.835938, -1.08594, -2.63594", \
            "-1.0375, -1.2875, -2.8375", \
            "-1.88125, -2.13125, -3.73125");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00192891, -0.00192886, -0.00192854, -0.00192872, -0.00194701");
        }
        fall_power (energy_5) {
          values ("0.00325074, 0.00255135, 0.0022269, 0.00209018, 0.00205179");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00689066;
      rise_capacitance : 0.00678851;
      fall_capacitance : 0.00689066;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("1.27539, 1.47539, 2.685", \
            "1.48168, 1.65668, 2.87667", \
            "2.754, 2.94944, 4.17667");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-5.96757e-05, -5.80965e-05, -5.92769e-05, -6.48443e-05, -8.4312e-05");
        }
        fall_power (energy_5) {
          values ("0.00137358, 0.00137257, 0.00137127, 0.00136864, 0.00135947");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00229902, -0.00229749, -0.0022974, -0.00229995, -0.00230934");
        }
        fall_power (energy_5) {
          values ("0.00229965, 0.00229809, 0.00229835, 0.00230045, 0.00230178");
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
          values ("0.972681, 1.10818, 1.42969, 1.99433, 3.2823", \
            "0.972585, 1.10819, 1.42969, 1.9943, 3.28228", \
            "0.946242, 1.08183, 1.40316, 1.96771, 3.25572", \
            "0.860552, 0.997125, 1.31872, 1.88218, 3.16953", \
            "0.533692, 0.678286, 1.01547, 1.58145, 2.86732");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.226818, 0.333727, 0.629575, 1.33756, 3.08871", \
            "0.227, 0.333726, 0.629619, 1.33744, 3.08873", \
            "0.226548, 0.333771, 0.629964, 1.3376, 3.0887", \
            "0.232932, 0.339419, 0.632916, 1.33821, 3.08881", \
            "0.252381, 0.364415, 0.658519, 1.34483, 3.08975");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.9065, 3.09553, 3.54241, 4.21545, 5.408", \
            "2.979, 3.16796, 3.61511, 4.28812, 5.48072", \
            "3.16682, 3.35571, 3.80292, 4.47595, 5.66853", \
            "3.61891, 3.80803, 4.25505, 4.92809, 6.12066", \
            "4.74295, 4.93198, 5.379, 6.05192, 7.24446");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.375514, 0.529239, 0.886392, 1.46251, 2.68368", \
            "0.375567, 0.529996, 0.886405, 1.46272, 2.68392", \
            "0.375292, 0.530001, 0.88639, 1.46256, 2.68393", \
            "0.3755, 0.529502, 0.886383, 1.46257, 2.68436", \
            "0.375061, 0.529549, 0.886414, 1.4626, 2.68361");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.130871, 0.129291, 0.127718, 0.127304, 0.127159", \
            "0.130908, 0.12933, 0.127755, 0.127327, 0.127195", \
            "0.131311, 0.129737, 0.128149, 0.127706, 0.127581", \
            "0.133883, 0.132212, 0.130403, 0.129777, 0.129557", \
            "0.140594, 0.138597, 0.136264, 0.135151, 0.134669");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.161323, 0.159215, 0.15505, 0.151367, 0.148382", \
            "0.161289, 0.159183, 0.155021, 0.151343, 0.148356", \
            "0.161555, 0.159452, 0.155293, 0.151613, 0.148627", \
            "0.162252, 0.160151, 0.155992, 0.152312, 0.149323", \
            "0.16394, 0.16184, 0.157661, 0.153977, 0.15097");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.979147, 1.1147, 1.43618, 2.00083, 3.28879", \
            "1.03197, 1.16752, 1.48901, 2.05363, 3.34158", \
            "1.16652, 1.30207, 1.62352, 2.18812, 3.47609", \
            "1.50133, 1.63689, 1.95818, 2.52251, 3.81054", \
            "2.3858, 2.52063, 2.83969, 3.40142, 4.68814");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.226619, 0.333734, 0.629879, 1.33745, 3.08868", \
            "0.226528, 0.333962, 0.629617, 1.33748, 3.08868", \
            "0.226547, 0.333975, 0.629624, 1.33742, 3.08871", \
            "0.226784, 0.333873, 0.629748, 1.33758, 3.08869", \
            "0.227547, 0.33521, 0.631899, 1.33826, 3.08872");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("2.90238, 3.09153, 3.53872, 4.21194, 5.40442", \
            "2.95608, 3.14522, 3.59231, 4.26541, 5.45799", \
            "3.08848, 3.27765, 3.72456, 4.39775, 5.59032", \
            "3.38289, 3.57193, 4.01879, 4.69163, 5.88413", \
            "4.07828, 4.26724, 4.71411, 5.38683, 6.57924");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.375565, 0.529387, 0.886387, 1.46224, 2.68371", \
            "0.375503, 0.529592, 0.886384, 1.46254, 2.68405", \
            "0.374888, 0.529558, 0.886113, 1.46268, 2.68392", \
            "0.375062, 0.529582, 0.886466, 1.46241, 2.68403", \
            "0.375579, 0.529068, 0.88646, 1.46273, 2.68384");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.132325, 0.130748, 0.129179, 0.128749, 0.128616", \
            "0.132308, 0.130736, 0.129158, 0.128731, 0.128596", \
            "0.132473, 0.130902, 0.129319, 0.128889, 0.12875", \
            "0.133895, 0.132321, 0.130714, 0.130246, 0.130104", \
            "0.142458, 0.140814, 0.138901, 0.138093, 0.137702");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.159708, 0.157606, 0.15345, 0.149771, 0.14675", \
            "0.159634, 0.157533, 0.153376, 0.149698, 0.146676", \
            "0.159756, 0.157657, 0.1535, 0.149813, 0.146794", \
            "0.160387, 0.158284, 0.154115, 0.150423, 0.147389", \
            "0.166469, 0.164361, 0.160183, 0.156477, 0.153442");
        }
      }
    }
  }
}

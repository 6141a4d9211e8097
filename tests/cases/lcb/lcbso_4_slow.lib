/* lcbso_4 with the library header and templates of the slow corner's Liberty, as the LCB bench's test input */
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
      capacitance : 0.10206;
      rise_capacitance : 0.101999;
      fall_capacitance : 0.10206;
    }
    pin (Y) {
      direction : output;
      function : "!CLK";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.909066;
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
}

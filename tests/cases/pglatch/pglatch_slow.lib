/* pglatch's constraint tables from a trial characterisation of its schematic at the slow corner, as the constraint bench's test input */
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
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }

  cell (pglatch) {
    area : 51.6096;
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
  }
}

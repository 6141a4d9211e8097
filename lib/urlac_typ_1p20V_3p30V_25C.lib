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
      capacitance : 0.00405388;
      rise_capacitance : 0.00405388;
      fall_capacitance : 0.00405345;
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
          values ("0.0386373, 0.0675463, 0.147841, 0.405119, 1.19596", \
            "0.0596117, 0.0994702, 0.180724, 0.436646, 1.22715", \
            "0.0957518, 0.153517, 0.262661, 0.520746, 1.30824", \
            "0.158326, 0.243819, 0.398812, 0.728152, 1.51107", \
            "0.279212, 0.406535, 0.635907, 1.10093, 2.04181");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0282855, 0.0638945, 0.177262, 0.545074, 1.67421", \
            "0.0464867, 0.0809046, 0.180001, 0.545491, 1.67463", \
            "0.0797435, 0.125929, 0.22215, 0.548912, 1.67427", \
            "0.140265, 0.208547, 0.333347, 0.637166, 1.67551", \
            "0.258205, 0.36486, 0.54724, 0.927581, 1.85522");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0342949, 0.0615084, 0.134928, 0.370696, 1.09608", \
            "0.0442236, 0.0839822, 0.161139, 0.395329, 1.12045", \
            "0.051869, 0.109808, 0.218942, 0.46258, 1.18389", \
            "0.0473214, 0.131653, 0.287267, 0.616115, 1.34558", \
            "0.00255202, 0.1259, 0.35324, 0.821157, 1.75881");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0249125, 0.0542549, 0.150487, 0.46364, 1.42694", \
            "0.0444382, 0.0754101, 0.15535, 0.463326, 1.42767", \
            "0.0805451, 0.124734, 0.20962, 0.473136, 1.42727", \
            "0.146712, 0.21513, 0.332761, 0.591163, 1.43813", \
            "0.278807, 0.387854, 0.568011, 0.92015, 1.69036");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("0.0333725, 0.03395, 0.035268, 0.036695, 0.03606", \
            "0.0421358, 0.039457, 0.037513, 0.037379, 0.03625", \
            "0.0690621, 0.062581, 0.053862, 0.045655, 0.03963", \
            "0.137892, 0.127163, 0.109407, 0.083444, 0.05976", \
            "0.313883, 0.298807, 0.269505, 0.21709, 0.14939");
        }
        fall_power (energy_5x5) {
          index_2 ("0.002, 0.008, 0.025, 0.08, 0.25");
          values ("-0.00877551, -0.00810523, -0.00719824, -0.00660868, -0.00637284", \
            "-0.000280732, -0.00265682, -0.00446176, -0.00549027, -0.00596274", \
            "0.0267133, 0.0204479, 0.0120354, 0.00361065, -0.001909", \
            "0.0957667, 0.0856685, 0.0680255, 0.0426901, 0.0195777", \
            "0.272035, 0.258151, 0.230181, 0.177647, 0.111224");
        }
      }
    }
  }

  cell (inv_4) {
    area : 25.8048;
    cell_leakage_power : 1.97449;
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
      value : 1.1605;
    }
    leakage_power () {
      when : "A";
      value : 2.78847;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0159845;
      rise_capacitance : 0.0159845;
      fall_capacitance : 0.0159825;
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
          values ("0.0362214, 0.063197, 0.145937, 0.3797, 1.19376", \
            "0.0560346, 0.0941513, 0.178833, 0.411866, 1.22549", \
            "0.090314, 0.145953, 0.260311, 0.495965, 1.3063", \
            "0.150206, 0.232619, 0.395489, 0.700482, 1.50913", \
            "0.26709, 0.389829, 0.630956, 1.0628, 2.03985");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0260567, 0.0578572, 0.174773, 0.509152, 1.67171", \
            "0.0433968, 0.0762302, 0.176817, 0.508716, 1.67094", \
            "0.0752995, 0.119513, 0.219795, 0.5139, 1.67125", \
            "0.133103, 0.199746, 0.330515, 0.607296, 1.6728", \
            "0.247448, 0.351146, 0.544338, 0.894731, 1.85335");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0318354, 0.0574249, 0.133034, 0.34733, 1.09419", \
            "0.0404261, 0.0785973, 0.159243, 0.372164, 1.11857", \
            "0.0463114, 0.101971, 0.216483, 0.439788, 1.18213", \
            "0.0391813, 0.120387, 0.283908, 0.588476, 1.34374", \
            "-0.00935881, 0.109315, 0.348088, 0.782183, 1.75662");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0232731, 0.0493111, 0.147942, 0.432778, 1.42479", \
            "0.0416701, 0.0711772, 0.15296, 0.432583, 1.4242", \
            "0.0762206, 0.118854, 0.207614, 0.444632, 1.42414", \
            "0.140292, 0.206275, 0.329815, 0.568548, 1.43469", \
            "0.267525, 0.373573, 0.564427, 0.890266, 1.68808");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.123689, 0.1256, 0.13162, 0.13682, 0.1346", \
            "0.15996, 0.149126, 0.14032, 0.13993, 0.1353", \
            "0.26892, 0.243685, 0.20609, 0.17416, 0.1488", \
            "0.545477, 0.504451, 0.42962, 0.33012, 0.2294", \
            "1.25075, 1.19359, 1.07112, 0.87533, 0.588");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("-0.0445283, -0.0419934, -0.0379827, -0.03565, -0.0346064", \
            "-0.00915878, -0.0189225, -0.0269251, -0.030916, -0.03297", \
            "0.100169, 0.0756849, 0.0395077, 0.0070736, -0.0167091", \
            "0.377617, 0.338948, 0.264296, 0.167897, 0.0693033", \
            "1.0841, 1.03122, 0.913996, 0.716824, 0.436175");
        }
      }
    }
  }

  cell (buf_2) {
    area : 22.5792;
    cell_leakage_power : 1.48414;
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
      value : 1.69023;
    }
    leakage_power () {
      when : "A";
      value : 1.27806;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.004219;
      rise_capacitance : 0.0042187;
      fall_capacitance : 0.004219;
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
          values ("0.0942854, 0.126503, 0.207452, 0.464907, 1.25602", \
            "0.119294, 0.151415, 0.231792, 0.48901, 1.28037", \
            "0.152875, 0.187335, 0.267765, 0.524275, 1.31565", \
            "0.187997, 0.227437, 0.310886, 0.567471, 1.35853", \
            "0.204339, 0.251983, 0.344747, 0.610029, 1.40792");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0286846, 0.065259, 0.175981, 0.542496, 1.67273", \
            "0.0308243, 0.0663474, 0.176219, 0.542612, 1.67275", \
            "0.0373998, 0.071864, 0.177902, 0.543003, 1.67302", \
            "0.0489353, 0.084157, 0.185351, 0.544371, 1.67335", \
            "0.0690753, 0.107445, 0.205909, 0.564203, 1.68093");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0986923, 0.131135, 0.206644, 0.442352, 1.16815", \
            "0.1315, 0.16374, 0.238941, 0.474489, 1.20014", \
            "0.189202, 0.224074, 0.300286, 0.535182, 1.26086", \
            "0.28589, 0.325759, 0.406433, 0.641557, 1.36647", \
            "0.458113, 0.506102, 0.598287, 0.844719, 1.57525");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.02785, 0.0591549, 0.150863, 0.46186, 1.42697", \
            "0.0298396, 0.0602652, 0.151166, 0.461836, 1.42676", \
            "0.0368651, 0.0670439, 0.154153, 0.462005, 1.42716", \
            "0.0496056, 0.0813378, 0.163819, 0.464343, 1.42689", \
            "0.0715183, 0.10796, 0.190492, 0.486186, 1.4329");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.0538619, 0.054593, 0.056856, 0.0591, 0.05886", \
            "0.063278, 0.061787, 0.062569, 0.06472, 0.06475", \
            "0.096142, 0.091245, 0.088433, 0.08851, 0.08872", \
            "0.180372, 0.170345, 0.162036, 0.15638, 0.15495", \
            "0.390705, 0.372457, 0.35525, 0.3408, 0.3303");
        }
        fall_power (energy_5x5) {
          index_2 ("0.004, 0.016, 0.05, 0.16, 0.5");
          values ("0.100953, 0.101124, 0.102496, 0.103466, 0.103871", \
            "0.110135, 0.108367, 0.108629, 0.109468, 0.109941", \
            "0.142906, 0.137588, 0.134624, 0.133882, 0.133945", \
            "0.226953, 0.216479, 0.207772, 0.202318, 0.200386", \
            "0.436537, 0.419014, 0.40083, 0.38515, 0.376848");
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
            "-0.520312, -0.445312, 0.179688", \
            "-1.67031, -1.59531, -0.995312");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.53125, -0.78125, -2.28125", \
            "-0.65625, -0.90625, -2.40625", \
            "-1.33125, -1.60625, -3.23125");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.00235013, -0.00234994, -0.00235015, -0.0023509, -0.00235142");
        }
        fall_power (energy_5) {
          values ("0.00345429, 0.00274012, 0.00250103, 0.00245235, 0.00243602");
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
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          values ("-0.000227956, -0.000227643, -0.000229651, -0.000236057, -0.000248651");
        }
        fall_power (energy_5) {
          values ("0.0016728, 0.0016724, 0.0016717, 0.00167002, 0.00165969");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.00279862, -0.00279688, -0.00279854, -0.00280364, -0.00280541");
        }
        fall_power (energy_5) {
          values ("0.00279863, 0.0027973, 0.00279869, 0.00280257, 0.00280457");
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
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.115298, 0.173827, 0.36485, 0.826272, 1.92274", \
            "0.11535, 0.173798, 0.364462, 0.82653, 1.92267", \
            "0.116826, 0.175045, 0.365133, 0.826514, 1.92273", \
            "0.123935, 0.184695, 0.371395, 0.827777, 1.92232", \
            "0.137204, 0.201677, 0.384831, 0.830639, 1.9239");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.76342, 1.87896, 2.15348, 2.57128, 3.31989", \
            "1.83426, 1.94978, 2.22431, 2.64214, 3.39074", \
            "2.01688, 2.13243, 2.40693, 2.82475, 3.57337", \
            "2.44966, 2.5651, 2.8395, 3.25735, 4.00592", \
            "3.5124, 3.62778, 3.90204, 4.31965, 5.06814");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.230018, 0.324744, 0.545101, 0.905978, 1.67622", \
            "0.229812, 0.32478, 0.545127, 0.906259, 1.67622", \
            "0.229759, 0.324757, 0.545131, 0.905925, 1.67611", \
            "0.229901, 0.324584, 0.545173, 0.906047, 1.67622", \
            "0.229894, 0.324815, 0.545128, 0.906138, 1.67622");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.147431, 0.14617, 0.145347, 0.145651, 0.145731", \
            "0.147653, 0.146395, 0.14556, 0.145853, 0.145942", \
            "0.149365, 0.148016, 0.146993, 0.14718, 0.147232", \
            "0.153759, 0.152165, 0.150745, 0.150552, 0.150535", \
            "0.163815, 0.161722, 0.159459, 0.158684, 0.158303");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.202721, 0.200023, 0.194679, 0.189974, 0.186064", \
            "0.202629, 0.199939, 0.194603, 0.189895, 0.18598", \
            "0.203084, 0.200398, 0.195062, 0.190351, 0.186437", \
            "0.203864, 0.201175, 0.195827, 0.191109, 0.187187", \
            "0.206414, 0.203712, 0.198346, 0.193609, 0.189672");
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
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.115347, 0.17382, 0.364458, 0.826216, 1.92266", \
            "0.115278, 0.173811, 0.364414, 0.826305, 1.92273", \
            "0.115319, 0.173821, 0.364827, 0.82656, 1.92273", \
            "0.115746, 0.174632, 0.365261, 0.826644, 1.92266", \
            "0.151643, 0.216427, 0.391617, 0.82966, 1.92314");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("1.74737, 1.86299, 2.13763, 2.55548, 3.30407", \
            "1.79327, 1.90885, 2.1835, 2.60129, 3.34988", \
            "1.88633, 2.00176, 2.27621, 2.69386, 3.44236", \
            "2.09977, 2.21511, 2.48934, 2.90694, 3.65537", \
            "2.60034, 2.71576, 2.99001, 3.40755, 4.15597");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.229836, 0.324646, 0.545129, 0.90607, 1.67701", \
            "0.230003, 0.324941, 0.545123, 0.906163, 1.67615", \
            "0.229874, 0.324599, 0.545119, 0.906225, 1.67711", \
            "0.229817, 0.324912, 0.54513, 0.905926, 1.67625", \
            "0.230189, 0.324974, 0.545229, 0.906223, 1.67716");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.149209, 0.14795, 0.147131, 0.147432, 0.147511", \
            "0.149306, 0.148048, 0.147222, 0.147522, 0.147604", \
            "0.150424, 0.149158, 0.148291, 0.148562, 0.148664", \
            "0.157393, 0.156011, 0.154737, 0.154696, 0.154725", \
            "0.190791, 0.188369, 0.185073, 0.183182, 0.181992");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.199718, 0.197038, 0.191712, 0.187004, 0.183085", \
            "0.199395, 0.196711, 0.191377, 0.186665, 0.182742", \
            "0.19772, 0.195024, 0.189663, 0.184934, 0.180999", \
            "0.19907, 0.196365, 0.19099, 0.186246, 0.182298", \
            "0.212971, 0.210256, 0.204867, 0.200114, 0.196157");
        }
      }
    }
  }

  cell (pglatch) {
    area : 51.6096;
    cell_leakage_power : 1.40805;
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
      value : 1.42568;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.95324;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.2208;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.1344;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.29528;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.4189;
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
      capacitance : 0.00938433;
      rise_capacitance : 0.00938433;
      fall_capacitance : 0.00938209;
      fanout_load : 0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.0331667, 0.108167, 0.133167", \
            "0.00816667, 0.108167, 0.133167", \
            "-0.116833, 0.0331667, 0.258167");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0585667, 0.133567, 0.308567", \
            "0.0585667, 0.233567, 0.508567", \
            "-0.266433, -0.0664333, 1.23357");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.015625, -0.065625, -0.090625", \
            "0.009375, -0.090625, -0.090625", \
            "0.134375, -0.015625, -0.215625");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0507812, -0.100781, -0.300781", \
            "-0.0257812, -0.200781, -0.425781", \
            "0.299219, 0.0992187, -1.15078");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          values ("-0.0116882, -0.0116854, -0.0116833, -0.0116841, -0.0116878");
        }
        fall_power (energy_5) {
          values ("0.0116911, 0.0116879, 0.0116853, 0.0116854, 0.011688");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.00700673;
      rise_capacitance : 0.00700673;
      fall_capacitance : 0.00700636;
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
          values ("-0.00595185, 0.00179616, 0.0281098, 0.0965628, 0.27231");
        }
        fall_power (energy_5) {
          values ("0.0605871, 0.0689483, 0.0955074, 0.163929, 0.339465");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          values ("-0.0102185, -0.00267875, 0.0237338, 0.0922579, 0.268039");
        }
        fall_power (energy_5) {
          values ("0.0657419, 0.0746725, 0.101536, 0.170128, 0.345678");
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
          values ("0.171316, 0.222633, 0.387336, 0.731095, 1.52734", \
            "0.194482, 0.245045, 0.410022, 0.754613, 1.55136", \
            "0.22763, 0.27819, 0.443567, 0.788813, 1.58653", \
            "0.261963, 0.315221, 0.48268, 0.828646, 1.62765", \
            "0.278996, 0.340173, 0.516768, 0.874603, 1.67828");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0623101, 0.124355, 0.345529, 0.819608, 1.91979", \
            "0.0628085, 0.124425, 0.345463, 0.81936, 1.91961", \
            "0.0670467, 0.126855, 0.345847, 0.818924, 1.91964", \
            "0.0774597, 0.134527, 0.349442, 0.819338, 1.91936", \
            "0.0974871, 0.153812, 0.369034, 0.836574, 1.92525");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.1656, 0.206887, 0.336591, 0.607308, 1.23449", \
            "0.193726, 0.234847, 0.36496, 0.636009, 1.26341", \
            "0.251503, 0.293413, 0.424688, 0.696701, 1.32431", \
            "0.350461, 0.39587, 0.529778, 0.802615, 1.43148", \
            "0.52286, 0.578428, 0.724654, 1.00944, 1.64312");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0460295, 0.0929632, 0.261921, 0.627953, 1.47703", \
            "0.046475, 0.0931366, 0.261837, 0.628056, 1.47674", \
            "0.0504374, 0.0961803, 0.262774, 0.628279, 1.47592", \
            "0.0618575, 0.105332, 0.26697, 0.628708, 1.47695", \
            "0.0842807, 0.12958, 0.289354, 0.646835, 1.48215");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0100938, 0.0113031, 0.012475, 0.012972, 0.013042", \
            "0.0185616, 0.0195599, 0.020821, 0.021514, 0.021669", \
            "0.0446128, 0.0452381, 0.046341, 0.047213, 0.047584", \
            "0.112678, 0.112789, 0.113461, 0.114007, 0.114748", \
            "0.288287, 0.28778, 0.287514, 0.287753, 0.288003");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.097026, 0.0981458, 0.0992756, 0.0996938, 0.099863", \
            "0.103238, 0.104246, 0.105461, 0.105993, 0.106227", \
            "0.127024, 0.127715, 0.128914, 0.129639, 0.130016", \
            "0.194257, 0.194472, 0.195252, 0.196006, 0.196525", \
            "0.369447, 0.369006, 0.368793, 0.369135, 0.369598");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.203451, 0.254806, 0.419574, 0.763877, 1.56032", \
            "0.229195, 0.280519, 0.445513, 0.789663, 1.58606", \
            "0.255423, 0.306744, 0.471667, 0.815807, 1.61216", \
            "0.273263, 0.324486, 0.48933, 0.83279, 1.63032", \
            "0.258721, 0.309794, 0.474691, 0.818695, 1.61549");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0623243, 0.124286, 0.345394, 0.819595, 1.91975", \
            "0.0623515, 0.124303, 0.34549, 0.820054, 1.91967", \
            "0.0623745, 0.124354, 0.344811, 0.81937, 1.91953", \
            "0.0624165, 0.124347, 0.344603, 0.818057, 1.91983", \
            "0.0625284, 0.124423, 0.345312, 0.81794, 1.91904");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.178803, 0.220157, 0.350087, 0.62098, 1.24807", \
            "0.193378, 0.234701, 0.364733, 0.635766, 1.26298", \
            "0.18868, 0.229919, 0.36, 0.631331, 1.25867", \
            "0.116089, 0.157345, 0.287808, 0.55868, 1.18653", \
            "-0.17439, -0.133281, -0.00276484, 0.268812, 0.897102");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0460179, 0.0929734, 0.261889, 0.628289, 1.47662", \
            "0.0461427, 0.0929808, 0.261921, 0.628186, 1.47695", \
            "0.0464524, 0.0930859, 0.261675, 0.628192, 1.47639", \
            "0.047326, 0.0937773, 0.261955, 0.625089, 1.47567", \
            "0.0486404, 0.0945442, 0.261887, 0.626232, 1.47444");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0106472, 0.0118615, 0.013103, 0.013679, 0.013793", \
            "0.0186214, 0.0198275, 0.021073, 0.021666, 0.021765", \
            "0.0453329, 0.0465183, 0.047741, 0.048415, 0.048477", \
            "0.114468, 0.115642, 0.116861, 0.11724, 0.117615", \
            "0.291983, 0.293091, 0.29434, 0.295009, 0.294948");
        }
        fall_power (energy_5x5) {
          index_2 ("0.001, 0.003, 0.01, 0.025, 0.06");
          values ("0.0820403, 0.0831965, 0.0844053, 0.0849253, 0.0851857", \
            "0.0918593, 0.0929754, 0.0941953, 0.0947366, 0.0950097", \
            "0.127521, 0.128577, 0.129839, 0.130443, 0.130751", \
            "0.216055, 0.216966, 0.218279, 0.218988, 0.219379", \
            "0.4321, 0.432831, 0.434026, 0.434891, 0.435383");
        }
      }
    }
  }

  cell (lcbso_4) {
    area : 193.536;
    cell_leakage_power : 11.5275;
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
      value : 16.6767;
    }
    leakage_power () {
      when : "CLK";
      value : 6.37829;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.108042;
      rise_capacitance : 0.107996;
      fall_capacitance : 0.108042;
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
          values ("0.349428, 0.383494, 0.472853, 0.714414, 1.53453", \
            "0.399281, 0.432795, 0.521527, 0.763671, 1.58554", \
            "0.530102, 0.563398, 0.651381, 0.892552, 1.71517", \
            "0.801469, 0.83598, 0.924135, 1.16447, 1.98615", \
            "1.26459, 1.30347, 1.39478, 1.63499, 2.45598");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0674005, 0.0992665, 0.210274, 0.543447, 1.70162", \
            "0.0689028, 0.100714, 0.210683, 0.54342, 1.70187", \
            "0.0698392, 0.101568, 0.21099, 0.543889, 1.70194", \
            "0.0739962, 0.104993, 0.211929, 0.543929, 1.70174", \
            "0.0861325, 0.115986, 0.216689, 0.545079, 1.70238");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0671787, 0.0915631, 0.169224, 0.382993, 0.920026", \
            "0.130761, 0.151394, 0.224572, 0.434633, 0.966439", \
            "0.293065, 0.315869, 0.377937, 0.572962, 1.09349", \
            "0.66373, 0.693921, 0.769992, 0.933509, 1.41738", \
            "1.52105, 1.55268, 1.63361, 1.8048, 2.22818");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0688584, 0.114936, 0.252111, 0.512387, 1.03783", \
            "0.0843948, 0.122385, 0.251205, 0.506219, 1.03225", \
            "0.150228, 0.17622, 0.275293, 0.498032, 1.02713", \
            "0.321498, 0.342076, 0.394778, 0.538723, 1.0188", \
            "0.569732, 0.592854, 0.641153, 0.719369, 1.04576");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.57654, 0.584778, 0.5988, 0.6134, 0.6162", \
            "0.566346, 0.570034, 0.57946, 0.5965, 0.6077", \
            "0.560311, 0.561808, 0.56677, 0.5789, 0.5933", \
            "0.561129, 0.561215, 0.56362, 0.57116, 0.5808", \
            "0.561493, 0.561053, 0.56156, 0.56588, 0.5697");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("2.9398, 2.88134, 2.74485, 2.4222, 1.74866", \
            "2.90143, 2.83474, 2.6926, 2.3672, 1.70378", \
            "2.97863, 2.90298, 2.73872, 2.37729, 1.69455", \
            "3.38771, 3.31255, 3.09975, 2.64095, 1.84195", \
            "3.9924, 3.89993, 3.64842, 3.1262, 2.18243");
        }
      }
    }
  }

  cell (lcbcvsl_4) {
    area : 103.219;
    cell_leakage_power : 6.43637;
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
      value : 4.43076;
    }
    leakage_power () {
      when : "CLK";
      value : 8.44199;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      max_transition : 2.5;
      capacitance : 0.0360083;
      rise_capacitance : 0.0360051;
      fall_capacitance : 0.0360083;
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
          values ("0.385132, 0.422182, 0.509812, 0.746404, 1.56139", \
            "0.434694, 0.471795, 0.559421, 0.796023, 1.61097", \
            "0.565609, 0.602673, 0.690331, 0.926948, 1.74185", \
            "0.864109, 0.901609, 0.9892, 1.2254, 2.04019", \
            "1.40485, 1.44524, 1.53517, 1.76973, 2.58338");
        }
        rise_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0447954, 0.0786279, 0.184314, 0.512037, 1.67202", \
            "0.044879, 0.0786291, 0.184267, 0.512036, 1.67201", \
            "0.0448906, 0.0786629, 0.184317, 0.512026, 1.67163", \
            "0.0463805, 0.0800515, 0.18481, 0.512078, 1.67237", \
            "0.0533898, 0.0882945, 0.189271, 0.512215, 1.67182");
        }
        cell_fall (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.56986, 0.625131, 0.742592, 0.983403, 1.68493", \
            "0.622037, 0.67732, 0.794867, 1.03561, 1.73712", \
            "0.755657, 0.810966, 0.928535, 1.16932, 1.87084", \
            "1.03001, 1.08538, 1.20296, 1.44364, 2.14511", \
            "1.61485, 1.67029, 1.788, 2.02873, 2.73021");
        }
        fall_transition (delay_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.0947273, 0.138597, 0.233819, 0.467647, 1.33115", \
            "0.0946899, 0.138621, 0.233694, 0.467513, 1.33115", \
            "0.0946836, 0.138624, 0.233701, 0.467535, 1.33115", \
            "0.0947856, 0.138603, 0.233693, 0.467668, 1.33117", \
            "0.0951337, 0.13912, 0.234193, 0.467569, 1.33105");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.523691, 0.506426, 0.49347, 0.48784, 0.4844", \
            "0.521824, 0.504549, 0.49165, 0.48604, 0.4826", \
            "0.520185, 0.502941, 0.49003, 0.48444, 0.481", \
            "0.534587, 0.516125, 0.50074, 0.49312, 0.4887", \
            "0.578826, 0.555385, 0.53139, 0.51557, 0.5065");
        }
        fall_power (energy_5x5) {
          index_2 ("0.008, 0.03, 0.1, 0.3, 1.0");
          values ("0.578408, 0.535469, 0.472966, 0.422819, 0.385449", \
            "0.580059, 0.537112, 0.474621, 0.424519, 0.387135", \
            "0.597413, 0.554502, 0.492046, 0.441946, 0.404567", \
            "0.637682, 0.594757, 0.532217, 0.481912, 0.444427", \
            "0.714251, 0.671164, 0.607962, 0.556812, 0.518794");
        }
      }
    }
  }
}
